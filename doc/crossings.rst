.. ------------------------------------------------------------------------------
.. crossings.rst    Crossed corners of the blocks' shortest benches
.. ------------------------------------------------------------------------------

=================
1 Crossed corners
=================

The locked corners pair the slow process with low supply and the fast process with high supply and cold. The six corners below cross those pairings within the specification's ranges, and each block's shortest bench ran once at each, with the static trim and the short swing bench, outside CI. Each corner was run by

``signoff sim crossings/crossings.toml stability_integrator1 stability_integrator2 settling_integrator2 comparator trim_range rail_load trim_drift swing --corner CORNER --samples 0``

which is what ``make crossings`` runs (here the six corners ran at once, each with ``-j 2``), on the revision before the seven-bit trim chains and OTA1's mirror-side cascode, with integrator1 extracted as in the whole-circuit benches. The swing bench ran at both of its levels, 0.6 and 1.3 V, at each corner.

The corners are defined in ``crossings/crossings.toml``, which now also holds ff_hot_high_supply (ff, 1.32 V, 110 C, res and cap bcs); that corner has not been run by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_high_supply
     - ss, 1.32 V, 0 C, res and cap wcs
   * - ff_hot_low_supply
     - ff, 1.08 V, 110 C, res and cap bcs
   * - sf
     - sf, 1.2 V, 27 C, typical passives
   * - fs
     - fs, 1.2 V, 27 C, typical passives
   * - ff_slow_passives
     - ff, 1.32 V, 0 C, res and cap wcs
   * - ss_fast_passives
     - ss, 1.08 V, 110 C, res and cap bcs

The figures of those runs follow. Phase margins are in degrees, the comparator's figures are its offset and hysteresis (to the bench's 2 mV ramp step) and the later of the bit's two delays after the falling clock edge, the static error after trim is in mV rail-referred, and the swings are the extremes of out1 and out2 over both rail levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1, OTA2 margin
     - Direct-path step
     - Comparator
     - Rail load
     - Static error after trim
     - Swings at 0.6 and 1.3 V
   * - ss_cold_high_supply
     - 58.9, 87.0
     - 1.15 %
     - -0.98 mV, -0.04 mV, 0.47 ns
     - 7.93 uA
     - -0.29 mV
     - out1 0.458 to 0.543, out2 0.462 to 0.737 V
   * - ff_hot_low_supply
     - 64.0, 75.3
     - 1.75 %
     - -0.98 mV, -0.04 mV, 0.46 ns
     - 9.48 uA
     - -3.01 mV, missed
     - out1 0.437 to 0.565, out2 0.447 to 0.746 V
   * - sf
     - 61.2, 82.5
     - 1.41 %
     - -0.98 mV, -0.04 mV, 0.47 ns
     - 8.68 uA
     - 0.42 mV
     - out1 0.450 to 0.549, out2 0.459 to 0.745 V
   * - fs
     - 61.4, 82.8
     - 1.30 %
     - -0.98 mV, -0.04 mV, 0.48 ns
     - 8.68 uA
     - -0.64 mV
     - out1 0.451 to 0.554, out2 0.451 to 0.745 V
   * - ff_slow_passives
     - 58.3, 87.0
     - 1.90 %
     - -0.99 mV, -0.04 mV, 0.32 ns
     - 7.93 uA
     - -0.40 mV
     - out1 0.456 to 0.542, out2 0.460 to 0.740 V
   * - ss_fast_passives
     - 64.8, 74.9
     - 1.04 %
     - -0.98 mV, -0.04 mV, 0.73 ns
     - 9.47 uA
     - -1.11 mV
     - out1 0.437 to 0.559, out2 0.461 to 0.746 V

On that revision every block worked at every crossing, and every row was met except one. The static error after a trim at 27 C and 1.2 V reached -3.01 mV at ff_hot_low_supply (ff, 1.08 V, 110 C), against the project's row of +-3 mV. It was OTA1's systematic offset drift of design failure 1.16, which peaks at the fast process and 110 C. The present circuit, with the seven-bit chains and OTA1's mirror-side cascode (design failures 1.33 and 1.34), has not been run at these crossed corners, and the table gives no figure for it; ``signoff/pending`` lists that as crossings_not_rerun.
