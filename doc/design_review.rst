.. ------------------------------------------------------------------------------
.. design_review.rst    Findings of the plan review and their cover
.. ------------------------------------------------------------------------------

=========================
1 Design review findings
=========================

The plan was reviewed before circuit work by reviewers who saw only the specification and the plan. They worked concrete cases through it by hand and with small behavioural loop models, and reported faults that they could show. A second reading of the plan added one case (item 14). The table below gives each failing case, its severity, the fix taken into the design and the run that covers it. Figures named in the table come from the clean-clone CI run that the README's results table gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A resistor in series with C2 let Cd's charge leave through it, so out2 was still far off at the next decision and a loop with limited swings went unstable.
     - Serious
     - The a1 path is a capacitor Cff from out1 to sum2, C2 joins out2 to sum2 directly, and Cd's charge lands on C2.
     - ``stability_integrator2`` at every corner, and the row ``out2_direct_step`` (bench ``settling_integrator2``) at every corner.
   * - 2
     - With vref fed through 100 Ohm, the vcm divider and DAC current moved the density by 0.0065 at 1.25 V and pushed one trim sample past 15 mV.
     - Serious
     - vcm is tapped by two 50 kOhm strings, the vref pin is specified for a source of 10 Ohm or less, and every bench feeds vref through 10 Ohm.
     - ``conversion_typical`` and ``trim_offset_error``.
   * - 3
     - At the fast RC corner out1 and out2 clipped and the SNDR fell to 43 to 56 dB.
     - Serious
     - tau1 = 5 Ts, tau2 = 2 Ts and a0 = 1.1 at typical (C1 = 8.6 pF, C2 = 2.5 pF, Cd = 0.275 pF). The first transistor runs with a DC rail still left both outputs out of range at fast_cold, so tau1 is now 8 Ts (C1 = 13.8 pF) and Cd is 0.172 pF, which keeps the loop filter's ratios and scales both swings by 1 / 1.6.
     - The rows ``out1_low``, ``out1_high``, ``out2_low`` and ``out2_high`` on the conversion bench at every corner, and ``sndr`` on the model at every corner (CI: 68.7 to 75.5 dB).
   * - 4
     - Series trim switches gave a 5.1 mV step at the mid-code carry and 1.8 mV of drift.
     - Serious
     - Every code step within 0.5 LSB with the switches in, chain drift limits of 40 Ohm (gain) and 15 Ohm (offset), segments from matched rppd units.
     - ``trim_range`` with the rows ``gain_chain_step`` and ``offset_chain_step`` at every corner, and ``accuracy_after_trim`` on the model at typical, slow_hot and fast_cold with 30 samples each.
   * - 5
     - The after-trim budget summed to 4.1 mV against 4 mV.
     - Serious
     - The budget is summed linearly and closes at 3.5 mV with the switch limits of item 4 and an OTA1 offset sigma of 0.35 mV.
     - ``accuracy_after_trim`` (bench ``model_trim``) at typical, slow_hot and fast_cold with 30 samples each. CI: -3.35 and -2.83 mV at typical and slow_hot, and -5.15 mV at fast_cold, where the row is missed at 110 C and 1.32 V (design failure 1.29, in ``signoff/pending``).
   * - 6
     - A 384-cycle count carries the first integrator's end states, which alone use 0.008 of the 0.01 agreement limit.
     - Serious
     - The agreement row compares charge-balance densities over 32 + 192 cycles (one count is 0.0052 of density there, item 2.5).
     - ``model_agreement`` at every corner over 32 + 192 cycles (CI: -0.00045 to 0.00053), and the tests of ``measure/bitstream.py``.
   * - 7
     - A 416-cycle transient takes 11.8 CPU minutes, so CI overran its estimate.
     - Serious
     - 12 CPU minutes are budgeted per transient, the agreement runs are shortened and planted faults aim at short benches.
     - The CI time recorded in the README.
   * - 8
     - An all-ones bitstream sums to 2^21 and wraps to code 0.
     - Serious
     - 22-bit registers and a code saturated at 65535.
     - ``decimator_bench`` (all ones, all zeros, alternating bits, and an overload released back to the model's stream, each word bit-exact against the bench's own convolution), 0 failures of 39,676 checks in CI. The planted fault ``saturation_off_by_one`` (> in place of >=) wraps every all-ones word to 0 and is caught by it.
   * - 9
     - Each 1 % of gain trim moves the mid-scale error by 6.75 mV, so a sample at both limits needs 42 mV of offset reach.
     - Minor
     - Offset reach of +-45 mV, and the offset reach is taken after the sample's own best gain code.
     - ``trim_offset_reach`` (the measurement in ``measure/trim.py``).
   * - 10
     - rppd at its fast corner gave 10.1 uA of rail current at 1.3 V.
     - Minor
     - Rin = 121 kOhm at mid code.
     - ``rail_load_stretch`` at every corner, at gain code 000000.
   * - 11
     - An integrator alone has no DC feedback, so its output sits at a rail in an AC bench.
     - Minor
     - The benches add a DC servo whose pole is far below crossover.
     - ``stability_integrator1`` and ``stability_integrator2``.
   * - 12
     - At 55 % clock duty out2 spans 0.37 to 0.83 V.
     - Minor
     - None in the circuit.
     - A conversion run at 45 % and 55 % duty at typical (``make duty``, not gating). On the schematics out2 stayed within 0.484 to 0.703 V and the density error within -0.0026 to -0.0005.
   * - 13
     - Resistor noise rises by 1.1 dB at 110 C.
     - Minor
     - None needed, about 75 dB SNR remains.
     - ``sndr`` on the model at every corner. Its noise source is sized from ``.noise`` of integrator1 with its input network at each corner, an estimate (155 nV/rtHz at typical).
   * - 14
     - With out1 centred at 0.5 V, OTA1 sources 2 uA into R2, which needs 2.5 mV at sum1 (12 mV at the rail) and drifts by 3.4 mV as gm falls at 110 C.
     - Serious
     - Rbal (50 kOhm rppd from vref to out1) supplies the 2 uA, so OTA1 carries no DC load. trim_range runs with integrator2 and Rbal connected. In the loop fixture (rail at 1.3 V, gain code 0), OTA1's input error measured -2.15 mV at typical and -2.46 mV at slow_hot with Rbal taken out, 1.5 mV of drift at the rail, and 0.15 and 0.12 mV with it.
     - The row ``ota1_dc_load`` (bench ``trim_range``) at every corner. The model's offset parameters will come from the same configuration.

=================================================
2 Second round: the first cut and the revised loop
=================================================

The first transistor circuit was read and run at its corners and at the ends of the rail range, and the revision of the loop went to a reviewer who saw only the specification and the plan. The table below keeps the findings in the order of that round, with the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Near the ends of the range the loop fell into a burst mode: at fast_cold and 1.25 V runs of up to 13 ones broken by pairs of zeros, with out2 at 0.855 V (0.972 V at 1.3 V), and runs of 13 at typical and 1.3 V.
     - Serious
     - The loop was set again from measured delays. RZ in integrator1 removes most of the delay (item 2.2), and a behavioural sweep chose a2 : a1 : a0 = 1 : 2.8 : 1.7 at tau1 = 8 Ts (Cff = 3.5 pF, Cd = 0.265 pF, RD = 19 kOhm, C1 and C2 unchanged). The loop at fast_cold and 1.25 V, with integrator1 extracted, then gave out2 up to 0.760 V and runs of at most 6 ones, and at 1.3 V up to 0.764 V and runs of 8.
     - The rows ``out1_low``, ``out1_high``, ``out2_low`` and ``out2_high`` (bench ``conversion``, 0.7 and 1.25 V) and ``out1_low_ends`` to ``out2_high_ends`` (bench ``swing``, 0.6 and 1.3 V), at every corner with integrator1 extracted.
   * - 2.2
     - A behavioural loop matched the transistors only with about 0.2 Ts of delay beyond the DAC's half cycle, which cost 8 to 10 dB of SQNR at the fast RC corner.
     - Serious
     - The bench ``integrator_delay`` measured 0.20 to 0.33 Ts to out1's change of slope. Its cause is the feed-through zero of the single-stage integrator rather than OTA1's bandwidth, and a 2 kOhm RZ in series with C1 brought it to -0.023 to +0.055 Ts. The behavioural loop carries the measured lag and both OTAs' poles.
     - The row ``out1_delay`` (within 0.1 Ts, bench ``integrator_delay``) at every corner, and ``out2_delay`` as a printed stretch row. The model takes OTA1's and OTA2's crossovers in their integrators and the bit's and dac1's measured delays from block simulations at each corner, and ``model_agreement`` compares it with the transistors at every corner (CI: within -0.00045 to 0.00053).
   * - 2.3
     - With 0.7 Ts of DAC delay the behavioural loop settled into several steady cycles for one input, with out2 peaks from 0.75 to 1.08 V.
     - Serious
     - The sweep (``make loop-sweep``) runs every point from 16 start states over 2,000 cycles after 1,000 of settling. No ratio set tried has a single steady cycle at every point. With the chosen set, three densities at RC 0.81 (0.26, 0.50 and 0.58) keep up to three idle patterns, which differ by 46 mV in out1's peak and 40 mV in out2's, against 0.16 to 0.27 V for the first cut, and they stay at least 40 mV inside the worst peaks. The rule of a single steady cycle is not met.
     - The sweep's record (``build/loop_sweep.txt``, 774 s of CPU) and the swing rows.
   * - 2.4
     - At the ff process the static offset at 0.975 V moved from 1.77 to 10.06 mV with supply and temperature, which leaves -3.1 to +6.4 mV after a trim at 27 C and 1.2 V.
     - Serious
     - The ON gain switches' gate current was 37 nA at 27 C and 1.2 V and 117 nA at 110 C and 1.32 V. Their drivers now run from a level of vref + 0.35 V, which brings the total into sum1 to 5.2 and 7.5 nA and the leakage drift to 0.41 mV rail-referred. OTA1's own offset drift, about 1.8 mV at the rail at the ff process, remains (design failure 1.16).
     - The row ``static_error_after_trim`` (bench ``trim_drift``, within 3 mV) at every corner, and ``accuracy_after_trim`` on the model, which is missed at fast_cold (-5.15 mV at 110 C and 1.32 V, design failure 1.29).
   * - 2.5
     - Over 96 cycles one count is 0.0104 of density, a rising-edge read of out1 leaves half a DAC pulse in flight at each end, and converting with the nominal tau1 misreads out1's change.
     - Serious
     - The charge-balance density reads out1 at the falling edges and converts its change with the slope step fitted in the same run, against each pulse's bit and the two before it, because OTA1's lag carries part of each pulse into the next cycles.
     - The tests of ``measure/bitstream.py`` (known answer, lag, factor of 2 in tau1, inverted out1, alternating bits, missing column), and ``balance_density_error`` printed by ``conversion`` and ``swing``. ``model_agreement`` applies the same estimator to the model's out1 and bits and to a transistor run of 32 + 32 + 192 cycles at 0.7 and 1.25 V at every corner (CI: within -0.00045 to 0.00053 against +-0.01).
   * - 2.6
     - Raising C2 to take the scale would take OTA2's margin from 65 to about 53 degrees.
     - Minor
     - The scale stays on tau1 and C2 is unchanged. With Cff = 3.5 pF and Cd = 0.265 pF OTA2's margin is 79.5 to 86.5 degrees.
     - ``stability_integrator2`` at every corner.
   * - 2.7
     - At fast_cold the density error was +0.0078 to +0.0094 over the range, mostly the static offset of item 2.4.
     - Minor
     - The conversion bench prints the charge-balance density beside the plain count, so the window's share is told from the static one.
     - ``conversion_corners`` with ``balance_density_error`` printed beside it. With the fix of item 2.4 the density error at fast_cold is 0.0000 and -0.0005 at 0.7 and 1.25 V.
