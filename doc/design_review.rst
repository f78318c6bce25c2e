.. ------------------------------------------------------------------------------
.. design_review.rst    Findings of the plan review and their cover
.. ------------------------------------------------------------------------------

========================
1 Design review findings
========================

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
     - The rows ``out1_low``, ``out1_high``, ``out2_low`` and ``out2_high`` on the conversion bench at every corner, and ``sndr`` on the model at every corner (CI: 68.4 to 74.5 dB).
   * - 4
     - Series trim switches gave a 5.1 mV step at the mid-code carry and 1.8 mV of drift.
     - Serious
     - Every code step within 0.5 LSB with the switches in, chain drift limits of 40 Ohm (gain) and 15 Ohm (offset), segments from matched rppd units.
     - ``trim_range`` with the rows ``gain_chain_step`` and ``offset_chain_step`` at every corner, and ``accuracy_after_trim`` on the model at typical, slow_hot and fast_cold with 30 samples each.
   * - 5
     - The after-trim budget summed to 4.1 mV against 4 mV.
     - Serious
     - The budget is summed linearly and closes at 3.5 mV with the switch limits of item 4 and an OTA1 offset sigma of 0.35 mV.
     - ``accuracy_after_trim`` (bench ``model_trim``) at typical, slow_hot and fast_cold with 30 samples each. CI: within -1.10 to 2.50 mV at typical, slow_hot and fast_cold, after the mends of the third round; the earlier revision missed it with -5.15 mV at fast_cold, design failure 1.29).
   * - 6
     - A 384-cycle count carries the first integrator's end states, which alone use 0.008 of the 0.01 agreement limit.
     - Serious
     - The agreement row compares charge-balance densities over 32 + 192 cycles (one count is 0.0052 of density there, item 2.5).
     - ``model_agreement`` at every corner over 32 + 192 cycles (CI: -0.00075 to 0.00102), and the tests of ``measure/bitstream.py``.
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

==================================================
2 Second round: the first cut and the revised loop
==================================================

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
     - The row ``out1_delay`` (within 0.1 Ts, bench ``integrator_delay``) at every corner, and ``out2_delay`` as a printed stretch row. The model takes OTA1's and OTA2's crossovers in their integrators and the bit's and dac1's measured delays from block simulations at each corner, and ``model_agreement`` compares it with the transistors at every corner (CI: within -0.00075 to 0.00102).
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
     - The tests of ``measure/bitstream.py`` (known answer, lag, factor of 2 in tau1, inverted out1, alternating bits, missing column), and ``balance_density_error`` printed by ``conversion`` and ``swing``. ``model_agreement`` applies the same estimator to the model's out1 and bits and to a transistor run of 32 + 32 + 96 cycles at 0.7 and 1.25 V at every corner. The window was 192 cycles until CI's time was cut. Over 96-cycle windows of 384-cycle conversion runs at typical the charge-balance density lay within -0.00044 to +0.00055 of the whole window's, against +-0.01.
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

===============================
3 Third round: the built design
===============================

The whole built design was read and run at points that no bench reached then: the static trim drift at the ff process when hot, trim_range over supply and temperature at each process, operating-point margins at the slow corners, .noise of integrator1 with its network, overload from both ends and a clock stop, 45 and 55 % clock duty at fast_cold, and the decimator against an independently written sinc3 reference (0 mismatches on random, constant, alternating and transistor streams). The table below keeps the findings in the order of that round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Trimmed at 27 C and 1.2 V, the circuit without mismatch read -4.41 mV at the ff process, 110 C and 1.32 V (trim_drift with integrator1 extracted), and the model -4.64 mV. The drift was one-sided at every process, and OTA1's input error moved from 0.42 to 0.99 mV at ff. The static row was judged only at each corner's own point.
     - Serious
     - OTA1's mirror node no longer sets MN3's drain: a second cascode MN5 under x holds it at the fold level, and the fold devices have 50 mV of margin (design failures 1.33 and 1.34). The trim chains' segments are rppd at the main units' length, widened for their share of a unit, and every OFF switch sits below its source (1.39, 1.40). static_error_after_trim is printed and judged at each corner's own point and at the four ends of supply and temperature, and the crossed corner ff, 1.32 V, 110 C was added.
     - ``static_error_after_trim`` (bench ``trim_drift``) at every corner and its four ends, ``accuracy_after_trim`` on the model, and the crossed corner ``ff_hot_high_supply``.
   * - 22
     - At slow_hot OTA1's fold sinks sat 8 and 13 mV above their saturation voltage, the bias leaf's cascode XM4 was in triode (vds 0.136 V against 0.203 V), and MPG was in triode at both slow corners, so gate_level followed vdda at the ss process.
     - Serious
     - MN1, MN2, MNB, MNS, MP5 and MP6 were widened and RBN and RBP set again (design failure 1.34). A static bench reads every analog MOS of OTA1, OTA2 and the bias leaf by its nets and prints each leaf's smallest margin above vdsat. The bias leaf's input cascode XM4 now takes its gate from a diode branch of its own (design failures 1.35 and 1.64). The gate-level source MPG is still in triode at the slow corners (1.36, 1.55 and 1.56).
     - The rows ``ota1_saturation``, ``ota2_saturation`` and ``bias_saturation`` (bench ``saturation``, at least 50 mV) at every corner.
   * - 23
     - model_trim evaluated its 110 C points at fast_cold with the dynamic parameters of 0 C and 1.32 V, and slow_hot trimmed at 27 C with 110 C delays. The estimated effect was 0.3 to 0.5 mV at mid-scale.
     - Serious
     - model_trim reads the dynamic set at every point it evaluates: the full set at the trim point, and at the corner's own point and the four ends the AC parameters, the in-band noise and a short transient for the bit and dac1 delays and the edge time (design failures 1.45 and 1.49). The comparator's offset and hysteresis are still carried from the trim point (1.50).
     - model_trim's parameter files, each line naming the point it comes from, and its printed parameters at each point.
   * - 24
     - The model's noise was white, sized at 31.25 kHz (155 nV/rtHz rail-referred at typical), while .noise gave 297 nV/rtHz at 1 kHz and 740 at 122 Hz. The in-band total was 30.1 uV against 26.9 uV for the white estimate, and OTA1's flicker was 60 % of the output noise at 1 kHz. The rppd noise check passed on the vcm divider alone.
     - Moderate
     - The model's white noise is sized to give the same power in 610 Hz to 31.25 kHz as the integrated input noise from .noise, so flicker is counted, and the rppd noise check looks at integrator1's resistors alone. The noise remains an estimate from .noise.
     - ``sndr`` and ``sndr_stretch`` (bench ``model_spectrum``) at every corner.
   * - 25
     - Internal wire loads were estimated only on a few nets of the comparator, the feedback DAC and the bias leaf, and the dac1 predriver skew that sets the slow-corner SNDR was tuned on those estimates.
     - Moderate
     - Comes with the drawing of those leaves, which replaces the estimates with extracted loads. Not taken in this revision.
     - ``model_spectrum`` at the slow corners once the comparator and the DAC are drawn. Open.
   * - 26
     - Recovery from an overload or a clock stop was not stated. With the rail at 0 V or 1.45 V for 64 cycles, or the clock low for 5 us, then 1.0 V, no state latched, out1 and out2 were back in range after 15 to 41 cycles and the density after 55 to 77, and the third decimated word after the event was off by up to 131 mV.
     - Moderate
     - The datasheet states the recovery (section 3). ``make recovery`` repeats the overload at 1.45 V on the mended circuit and reports each decimated word after it. The flag on the decimator's output comes with the modes of later work.
     - ``make recovery`` (recorded in the datasheet). The decimator's flag and its bench are open.
   * - 27
     - The covering run of the duty-cycle item was made on the first cut at typical. At fast_cold and 1.25 V, 45 and 55 % duty gave a density error of -0.00052 and out2 up to 0.773 V.
     - Minor
     - ``make duty`` runs fast_cold at 1.25 V with 45 and 55 % duty.
     - ``make duty``, recorded in the README.
   * - 28
     - The README's source column said "transistors" for both schematic and extracted figures.
     - Minor
     - Every figure names model, schematic or extracted, and the run that made it.
     - The README's results tables and the datasheet, read against the CI run.
   * - 29
     - The landed CI took 49.7 minutes and about 340 CPU minutes on 8 cores, about 170 minutes on 2 cores against CI's limit of 120.
     - Serious
     - The whole-circuit transients solve with KLU at reltol 2e-4 (design failure 1.61), the swing rows take both ends in one transient (1.62), model_agreement counts 96 cycles, and model_trim starts each analysis from its own operating point (1.49). CI prints the CPU minutes of each bench.
     - The CPU table printed by ``.ci/run``, given in the README with the CI time.

========================================
4 Fourth round: the revised error budget
========================================

The revised budget after trim went to a reviewer who had only the specification and the plan and worked by hand calculation. Each finding below was taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With six-bit words a two-point trim leaves half an offset step plus half a gain step times 0.375 V, 1.02 mV with uniform steps and 1.16 mV with the real ones, because the offset step runs from 1.66 to 1.26 mV over the chain. Codes computed with one nominal LSB land 2.9 mV off for a sample that needs 29 offset codes.
     - Serious
     - Seven-bit words, uniform steps held by widened unit-length segments and equal switches in both branches of each bit, and codes computed by the charge-balance law from each bit's designed resistance (``measure/trim_design.py``, model_trim and trim_drift alike).
     - The rows ``gain_step_error`` and ``offset_step_error`` (bench ``trim_steps``, within 0.1 LSB) and the quantization term that model_trim prints.
   * - 31
     - The budget lines were nominal while the row holds the worst of 30 samples. With OTA1's offset sigma at 0.35 mV the worst of 30 is about 0.8 mV, and its part that follows absolute temperature adds 0.54 mV at the rail at 110 C.
     - Serious
     - Every line is the worst of 30 at each process, and OTA1's drift is split into 0.08 mV systematic and 0.065 mV random at its input.
     - model_trim prints each budget term at each corner and sample, so the row over 30 samples gives the worst of 30 of each term.
   * - 32
     - A gain chain drifting by the allowed 40 Ohm moved the error by 0.33 mV at 1.3 V, and a tapped string's 63 OFF switches at 0.02 % of current each would shorten it by about 77 Ohm.
     - Moderate
     - The chains' drift is measured at the ends of supply and temperature: summed ON-resistance drift, the current leaving the network at sum1, and the change that OFF current makes in each chain.
     - Bench ``trim_chains`` at every corner, and ``static_error_after_trim`` at the four ends.
   * - 33
     - At 1.3 to 1.6 CPU seconds a cycle the transistor transients alone took 171 to 210 CPU minutes and the 90 model runs 90 to 108 more, against 200.
     - Serious
     - As item 29.
     - As item 29.
   * - 34
     - Chain segments built from whole main units would need several hundred units for two seven-bit chains against the main network's 39.
     - Moderate
     - Segments keep the main units' length with their width scaled, bits 0 to 2 as strips of bit 3's width in parallel, and the residual coefficient against the main units is printed. The array's area was estimated before drawing and the larger drawn core is recorded (design failure 1.51).
     - Bench ``trim_chains`` (coefficients at 0 and 110 C) and the core area that ``signoff/integrator1.toml`` prints.
