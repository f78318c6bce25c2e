.. ------------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the bosrailmeter rail telemetry macro
.. ------------------------------------------------------------------------------

==========================================
bosrailmeter rail telemetry macro
==========================================

1 Description
=============

bosrailmeter digitizes the core rail of an AI accelerator (0.6 to 1.3 V) in IHP SG13G2. A second-order continuous-time delta-sigma modulator, clocked at 8 MHz, turns the rail into a one-bit stream whose density is nominally D = Vrail - 0.45 V, and a sinc3 decimator by 128 turns the stream into a 16-bit code at 62.5 kS/s with code / 65536 = D. The modulator runs from its own 1.2 V analog supply (1.08 to 1.32 V) on sg13_lv devices over 0 to 110 C. A 0.6 V reference, a 10 uA bias current and the clock come from outside. Two 7-bit trim words set the gain and the offset, and a two-point production trim at 27 C and 1.2 V brings the error within 4 mV.

The rail drives a resistor into the virtual ground of an active-RC integrator with a folded-cascode OTA, and a second active-RC integrator with a two-stage Miller OTA follows it. A StrongARM comparator decides on the rising clock edge, a flip-flop retimes the decision on the falling edge, and an NRZ resistor DAC switched between vref and ground feeds it back. A capacitor from a second DAC output into the second integrator compensates the half-cycle loop delay. Both integrators hold a virtual ground of vref / 2, so the density follows vref and not the supply. The continuous-time input needs no anti-aliasing filter, because the loop filter itself rejects rail noise near multiples of the clock.

2 Pins
======

The macro's pins are listed below. Digital pins swing from vssa to vdda.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Pin
     - Direction
     - Range
     - Function
   * - vdda, vssa
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - rail
     - analog in
     - 0.6 to 1.3 V
     - sensed rail. Only rppd resistors touch it, so it may exceed vdda.
   * - vref
     - analog in
     - 0.6 V, source of 10 Ohm or less
     - DAC level, virtual ground tap, comparator threshold. Load about 9 uA.
   * - ibias
     - current in
     - 10 uA
     - bias current, sunk into an NMOS diode
   * - clk
     - digital in
     - 8 MHz, 50 % duty
     - modulator and decimator clock
   * - trim_gain[6:0], trim_offset[6:0]
     - digital in
     - static
     - trim words, 1000000 before trim
   * - bitstream
     - digital out
     - 8 MHz
     - 1 when out2 was above vref, changes on the falling clk edge

The decimator is placed in the digital domain at 1.2 V and has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - the modulator's clock. bitstream is sampled on the rising edge, half a cycle after it changes.
   * - rst_n
     - in
     - reset, asserted asynchronously and released on the clock
   * - bitstream
     - in
     - the modulator's output
   * - code[15:0]
     - out
     - D x 65536, saturated at 65535. It holds its value between words and is 0 before the first word.
   * - code_valid
     - out
     - one clock cycle high with each new word, every 128 cycles, from the third word after reset

3 Operation
===========

With vref and ibias present from the start and the clock starting as vdda's 0.5 us ramp ends, the loop reaches its steady pattern within about 26 cycles (rail at 0.95 V; start-up runs of the conversion deck at the four locked corners with integrator1 extracted, on a revision before the seven-bit chains, design failure 1.5). A clock started later, even 0.5 us after the ramp, finds both integrators at their rails, and the loop then takes longer, as after a stopped clock (below). The decimator's first valid word follows 387 rising clock edges after rst_n is released, once the filter holds 382 bits of stream, and a new word follows every 128 cycles (16 us). A step of the rail has fully reached the code by the fourth word after it, because each word weighs the last 382 bits.

An overload or a stopped clock latches no state. A stopped clock rails both integrators within about 0.5 us. After the rail was held at 0 V or 1.45 V for 64 cycles, or the clock low for 5 us, and 1.0 V then applied with a running clock, out1 and out2 were back in range after 15 to 41 cycles and the density right after 55 to 77 cycles, at typical, slow_cold and fast_cold. These figures come from the runs of the design review's third round (item 26) on the revision before the seven-bit chains, with integrator1 extracted. The third decimated word after the event was off by up to 131 mV and the fourth within about 1 mV. Words that include bits from before the event's end must therefore be discarded by the user until one whole word (382 bits) has passed.

The run of ``make recovery`` on the schematics with OTA1's mirror-side cascode and the first seven-bit chains, at typical, with the rail at 1.45 V for 64 cycles and then 1.0 V, gave the figures below. A 64-bit window counts right once it holds its nominal count within 2.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - After the event
   * - out1 and out2 back in range
     - 12 cycles
   * - Every later 64-bit window within 2 counts of nominal
     - 12 cycles
   * - Word ending 258 cycles after the event
     - 65.5 mV off
   * - Word ending 386 cycles after the event, the first without event bits
     - 0.39 mV off
   * - Word ending 514 cycles after the event
     - 0.40 mV off

The code reads the rail as

    Vrail = code / 65536 + 0.45 V

with the trim words set as in section 4. An all-ones stream (a rail at or above about 1.45 V) reads 65535 and never wraps.

4 Trim procedure
================

The trim is taken once in production test at 27 C with vdda at 1.2 V, and the two words are then held in every condition. The codes come from the charge-balance law of the network

    D = 0.5 + (Vrail - 0.3 V) Rdac1 / (0.6 V Rin) - Rdac1 / (2 Roff)

with Rin and Roff taken for each code from the designed resistance of every bit below, because the offset step follows 1 / Roff squared and one linear step would land a large correction millivolts off. The designed values are those of ``measure/trim_design.py`` (rppd at tt and 27 C).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Gain chain (Rin)
     - Offset chain (Roff)
   * - Resistance at code 0
     - 115,207.8 Ohm
     - 51,930.4 Ohm
   * - Bits 0 to 6
     - 94.60, 189.21, 378.42, 756.84, 1514.27, 3030.88, 6056.19 Ohm
     - 63.09, 126.18, 252.35, 504.70, 1009.25, 2017.88, 4039.93 Ohm
   * - At mid code 1000000
     - 121,264.0 Ohm
     - 55,970.4 Ohm

Rdac1 is 72,674.4 Ohm. The steps follow.

1. Set trim_gain and trim_offset to 1000000 (64).
2. Apply 0.7 V to rail, let three words pass, and average the next eight codes. This gives D_low = code / 65536.
3. Do the same at 1.25 V for D_high.
4. Compute the slope S = (D_high - D_low) / 0.55 V.
5. The gain word G is the code whose Rin(G) brings S Rin(64) / Rin(G) nearest to 1.
6. The gain trim pivots at the virtual ground of 0.3 V, so the density there is D_p = D_low - 0.4 V S. The offset word must move the density at 0.975 V by

       M = 0.525 - D_p - 0.675 V S Rin(64) / Rin(G)

7. The offset word O is the code whose move Rdac1 / 2 (1 / Roff(64) - 1 / Roff(O)) is nearest to M.
8. Write G and O to trim_gain and trim_offset.

The test program model_trim computes the words this way on the model, and the static bench trim_drift on the transistors' operating points. Only the designed values enter the arithmetic, so a sample's own chain steps appear in its error after trim.

5 Characteristics
=================

The figures below come from the clean-clone CI run named in section 7. Each names its bench and its source. Extracted figures simulate the redrawn integrator1 from its extraction with the other leaves on their schematics, schematic figures come from benches without integrator1, and model figures run the real-number model with parameters from block simulations of the same netlists at each point it evaluates. The corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 110 C), slow_cold (ss, 1.08 V, 0 C) and fast_cold (ff, 1.32 V, 0 C).

5.1 Accuracy
------------

The error before trim is read at mid codes at 27 C and 1.2 V, and the error after trim with the words of section 4 held.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter (bench, source)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - Gain error before trim, 30 samples (trim_range, extracted)
     - -0.17 to 0.18 %
     -
     -
     -
     - +-4 %
   * - Offset error at 0.975 V before trim, 30 samples (trim_range, extracted)
     - -3.28 to 3.63 mV
     -
     -
     -
     - +-15 mV
   * - Gain and offset error before trim, no mismatch (trim_drift, extracted)
     - 0.04 %, 0.67 mV
     - 0.10 %, -0.08 mV
     - 0.10 %, -0.08 mV
     - 0.01 %, 1.95 mV
     -
   * - Static error after trim at 27 C and 1.2 V, at the corner's point and the four ends of supply and temperature (trim_drift, extracted)
     - -0.42 to 0.64 mV
     - -0.26 to 0.61 mV
     - -0.26 to 0.61 mV
     - -0.65 to 0.85 mV
     - +-3 mV, own row
   * - Error after trim over 0.6 to 1.3 V, 1.08 to 1.32 V and 0 to 110 C, 30 samples (model_trim, model)
     - -1.03 to 1.83 mV
     - -1.05 to 1.64 mV
     -
     - -1.10 to 2.50 mV
     - +-4 mV
   * - Density error, 384 cycles, at 0.7 / 1.0 / 1.25 V (conversion, extracted)
     - 0.0000 / 0.0021 / 0.0021
     - 0.0026 / - / -0.0005
     - 0.0000 / - / -0.0005
     - 0.0000 / - / 0.0021
     - 0.01 typical, 0.015
   * - Model minus transistors, charge-balance density at 0.7 and 1.25 V (model_agreement, model and extracted)
     - -0.00043
     - -0.00045
     - -0.00075
     - 0.00102
     - +-0.01

The error after trim holds within 2.5 mV at every corner that the row judges, against 4 mV. The first curve of section 6 shows it over the rail. Each model_trim run prints its error budget, one group of parameters moved at a time from the trim point to the worst reading's point. The worst of each term over the 30 samples is given below beside the plan's allocation.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Term (model_trim, model)
     - Allocation
     - typical
     - slow_hot
     - fast_cold
   * - Trim quantization
     - 0.65 mV
     - -0.82 mV
     - 0.57 mV
     - -0.65 mV
   * - OTA1 offset drift
     - 0.7 mV
     - 0.86 mV
     - 0.61 mV
     - 1.43 mV
   * - Resistor ratios
     - 0.4 mV
     - 0.11 mV
     - 0.17 mV
     - 0.14 mV
   * - Trim switches
     - 0.3 mV
     - -0.08 mV
     - -0.09 mV
     - -0.11 mV
   * - DAC levels and edges
     - 0.4 mV
     - 0.63 mV
     - 1.13 mV
     - 0.53 mV
   * - Leakage into sum1, vcm and noise
     - 0.4 mV
     - -0.08, 0.03, 0.11 mV
     - -0.09, 0.11, 0.11 mV
     - 0.35, -0.03, 0.11 mV

Each figure is the worst sample of its own term, so the terms do not add up to the worst error. The comparator's offset and hysteresis are read at the trim point only, so the comparator's term (0.06 to 0.11 mV) holds its delay alone.

5.2 Dynamic performance
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter (bench, source)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - SNDR in 31.25 kHz, -6 dBFS tone (model_spectrum, model)
     - 73.5 dB
     - 68.8 dB
     - 68.4 dB
     - 74.5 dB
     - 62 dB, 70 dB stretch
   * - 7.99 MHz tone below an equal in-band tone (model_alias, model)
     - 77.8 dB
     - 75.3 dB
     - 76.6 dB
     - 77.4 dB
     - 40 dB
   * - Rail-referred white noise density with the in-band power of .noise, an estimate (model_spectrum's block simulation)
     - 182 nV/rtHz
     - 218 nV/rtHz
     - 182 nV/rtHz
     - 164 nV/rtHz
     -
   * - dac1 skew, rise minus fall delay from the falling clock edge (model_spectrum's block simulation)
     - -22 ps
     - -63 ps
     - +64 ps
     - -31 ps
     - 100 ps, plan

ngspice has no periodic noise analysis, so the model's noise is drawn from a seeded source sized from .noise of integrator1 with its input network at the corner, with the power that .noise gives from 610 Hz to 31.25 kHz, OTA1's flicker included. The SNDR figures include that estimate.

5.3 Supply, load and stability
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter (bench, source)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - Analog supply current, decimator excluded (conversion, extracted)
     - 0.269 mA at 1.0 V
     - 0.260 mA at 1.25 V
     - 0.263 mA at 1.25 V
     - 0.273 mA at 1.25 V
     - 1.0 mA at typical
   * - Rail current at 1.3 V, gain word 0000000 (rail_load, extracted)
     - 8.67 uA
     - 7.77 uA
     - 7.92 uA
     - 9.66 uA
     - 10 uA, stretch
   * - OTA1 phase margin in the loop (stability_integrator1, extracted)
     - 68.2 deg
     - 70.9 deg
     - 67.1 deg
     - 68.0 deg
     - 55 deg
   * - OTA1 phase margin, integrator1 alone (signoff/integrator1.toml, extracted)
     - 67.5 deg
     - 69.6 deg
     - 65.4 deg
     - 68.0 deg
     - 55 deg
   * - OTA2 phase margin (stability_integrator2, schematic)
     - 83.1 deg
     - 83.7 deg
     - 87.3 deg
     - 80.5 deg
     - 55 deg
   * - Smallest margin above vdsat in OTA1 and its bias / OTA2 / bias leaf (saturation, extracted)
     - 27.3 / 189.8 / 97.6 mV
     - -67.9 / 161.2 / 81.5 mV
     - -35.4 / 178.3 / 133.5 mV
     - 29.5 / 169.2 / 86.9 mV
     - 50 mV, own row

OTA1's smallest margin is MPG, the gate-level source of the trim switches, at the slow corners, and the mirror devices MP3 and MP4 on the extraction at typical and fast_cold (design failures 1.36 and 1.66). Both stand open.

5.4 Decimator
-------------

The decimator was run through its Icarus testbenches and the stock OpenROAD flow for sg13g2_stdcell at 8 MHz, with the slow and fast Liberty corners and a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter (bench)
     - Figure
     - Limit
   * - Failed checks of 39,676 in the self-checking bench (decimator_bench)
     - 0
     - 0
   * - Unknown output bits after each reset (decimator_reset)
     - 0
     - 0
   * - Routing violations (decimator_flow)
     - 0
     - 0
   * - Worst setup and hold slack (decimator_flow)
     - 48.43 ns, 0.10 ns
     - 0 ns

6 Curves
========

The curves below are generated by ``make plots`` (doc/plots.py) from the tables of the CI run named in section 7, and committed.

The first shows the model's error after trim against the rail. Each band spans every mismatch sample of its corner and every supply and temperature point that the test program reads with the words held.

.. image:: error_after_trim.png

The second is the model's output spectrum for a -6 dBFS tone at typical, over 65,536 bits with a Blackman-Harris window.

.. image:: spectrum.png

The drawn first integrator follows (``make picture``). Its rail, DAC and offset resistors lie in one common-centroid rppd row with dummies at both ends, the width-scaled segments of both trim chains lie in bit order in the two rows above it, OTA1's input pair is a cross-coupled quad inside a guard ring, which two substrate ties cross above the rows of its fold sinks, and C1 is four equal cap_cmim units.

.. image:: integrator1_layout.png

7 Sources of the figures
========================

Every figure of section 5 comes from the clean-clone run of ``.ci/run`` whose time the README gives, which runs ``signoff run`` on ``signoff/railmeter.toml`` and ``signoff/integrator1.toml``. The tables of the CI run are left in ``build/signoff/railmeter/spec/values.csv`` and in each run's folder. The noise densities and dac1's skew are parameters that the block simulations of model_spectrum printed in that run. Model figures come from the real-number model, extracted figures from the redrawn integrator1's extraction with the schematics of bias, integrator2, comparator and feedback_dac, and schematic figures from benches without integrator1.

The model benches run their own block simulations at each corner and sample, one ngspice process each, and print every parameter that the model takes. The words, readings and parameters of each model_trim run are in its command.log. A run whose transient stopped early or whose comparator track did not reach the trip was repeated once, and its parameter file says so. Each parameter names the supply and temperature point it was read at.
