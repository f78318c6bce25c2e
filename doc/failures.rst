.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

====================
1 Design failures
====================

Each failure below was seen in a simulation of the first cut. The note gives what was seen, its cause and the fix that was taken, or says plainly that the fix is still open.

1.1 Comparator hysteresis from the SR latch
--------------------------------------------

With the StrongARM's output nodes driving the NAND inputs of the SR latch directly, the latch's state changed the load on the two sides, and steps of +-1 mV on out2 were decided wrongly (hysteresis above 1 mV). Two inverters now isolate the StrongARM from the latch, and the hysteresis measured 0.1 to 0.2 mV at the four corners.

1.2 Comparator kickback shifting the threshold
-----------------------------------------------

With out2 fed through 2 kOhm and 2 pF, the input device's gate charge at each clock edge shifted the threshold by +1.3 mV. An NMOS dummy (2u/0.4u) with its gate on out2 and its source and drain on the internal clock now returns that charge, and the offset measured 0.1 mV or less at the four corners.

1.3 OTA2 gain at the output extremes
-------------------------------------

With 0.5 um channels, OTA2's DC gain fell below 50 dB near 0.3 V and 0.9 V. Channels of 1 to 2 um brought it to 50.3 dB or more over 0.3 to 0.9 V at every corner.

1.4 DAC predrivers loading the bit net
---------------------------------------

An early feedback DAC presented 65 fF of switched load on bit. Predriver chains that taper up from two small inverters (3u/2u) bring it to 20 fF.

1.5 Start-up transient inside the counted window
-------------------------------------------------

The first conversion runs started the clock 0.5 us after the supply ramp. By then both integrators had run into their rails, and the loop took 35 to 50 cycles to reach its steady pattern, so the 32 settling cycles left the recovery inside the count. out1 spanned 0.35 to 0.68 V and out2 fell to 0.34 V at 0.7 V and typical, against 0.37 to 0.63 V and 0.38 V. A behavioural loop showed the same recovery time from any saturated state, so the loop itself, not a block, sets it. The conversion bench now clocks the loop from the end of the supply ramp for 64 start-up cycles with the rail at 0.95 V, then steps the rail to its level through the 100 Ohm source. The 32 settling cycles and the 384 counted cycles follow that step. The swings then measured 0.41 to 0.60 V (out1) and 0.41 to 0.78 V (out2) at typical.

1.6 Phase margin of a loop that had turned past -180 degrees
-------------------------------------------------------------

The first phase-margin measurement folded the crossing phase into 0 to 360 degrees. With the planted fault in OTA2's Miller network, the loop crossed 0 dB with its phase at +137 degrees and the figure read 317 degrees, a pass. The phase is now unwrapped from the lowest frequency and the margin is 180 degrees less its distance from 0, so a lead counts as much as a lag and a lag past -180 degrees gives a negative margin. A loop whose gain is above 0 dB with a phase beyond 135 degrees at the lowest frequency has positive feedback and fails the measurement.

1.7 Direct-path step read against a drifting output
----------------------------------------------------

The first settling measurement took the settled value two cycles after the step and removed only the drift before it. With out2 held at vref, the comparator's decisions, and so its kickback into out2, changed with the step, and the drift after it read as a 15 % settling error. The measurement now fits the drift on both sides of the step and reads both lines at the decision, and the bench holds out2 at 0.7 V, above vref, so the decisions do not change. The step error measured 0.56 to 1.5 % at the four corners.

1.8 Transient run twice
------------------------

A deck with both a .tran line and a run command in its control section ran the transient twice in batch mode, and the second pass failed a measure that the first had made. The conversion and settling decks now start the transient from the control section only.

1.9 Gate current of the gain trim switches (open)
--------------------------------------------------

The gain chain's switches are wide (240u/0.13u) to hold the chain's ON-resistance drift within 40 Ohm. Six of them are on at every code, with their channels near 0.3 V and their gates at vdda, and their gate tunnelling current enters sum1: 8.8 nA at 27 C and 1.2 V, 28 nA at 110 C and 1.32 V in the block simulation of the first cut, which is 1.1 to 3.4 mV rail-referred. Trim removes the part at 27 C and 1.2 V, and what moves with temperature and supply is a drift term of the after-trim budget. The block's own drift run at typical (0 to 110 C, 1.08 to 1.32 V, rail at 1.0 V) moved the error by -0.80 to +1.24 mV in all. The figure will be weighed in the after-trim row once the model exists. If it breaks that budget, the fix is a chain with fewer switches on at a time, for example two tapped strings of eight with one switch on in each.

1.10 Integrator swings at fast_cold
------------------------------------

With tau1 = 5 Ts (C1 = 8.6 pF) and Cd = 0.275 pF, the conversion at fast_cold, where every RC is about 0.81 of nominal, left out1 at 0.345 to 0.660 V and out2 at 0.349 to 0.845 V over the counted cycles, against 0.37 to 0.63 V and 0.38 to 0.82 V. The density still met its row (0.0052 at 0.7 V). A DC rail makes out1 swing further than the -6 dBFS tone on which the first sizing was based. Scaling C1 up and Cd down by one factor keeps the ratios a2 : a1 : a0, and so the noise transfer function, and shrinks both swings by that factor. A factor of 1.3 (C1 = 11.2 pF) still left out1 at 0.363 to 0.638 V and out2 at 0.371 to 0.842 V at fast_cold, because the transistor loop swings further than the behavioural one. The factor is now 1.6: C1 = 13.8 pF (tau1 = 8 Ts) and Cd = 0.172 pF, for which a behavioural loop kept out1 within 0.40 to 0.60 V and out2 within 0.38 to 0.76 V at 0.6 to 1.3 V over the RC range.

1.11 out2 following sum2 at each DAC edge
------------------------------------------

With dac2 switching in about 100 ps, Cd's charge first lands on sum2 and its parasitics, faster than OTA2 can answer, and out2 follows sum2 through C2 before the OTA pulls it back. At 1.25 V and fast_cold this put out2 35 mV above its range for less than a nanosecond, and the same kick reached out1 through Cff. A 30 kOhm rppd resistor in series with Cd now slows the direct path's edge to about 5 ns, which OTA2 follows. The charge still lands on C2 long before the next decision, and the step error at the decision measured 1.2 to 3.0 % at the four corners.

1.12 Unbounded servo and cold starts in the static benches
-----------------------------------------------------------

The first trim sweeps solved a fresh operating point for every code with a linear servo current into sum1. Some points converged with the servo delivering 1.2 mA and the summing node far outside the supplies, and others landed a few hundred microvolts off, which showed as chain steps of several hundred LSB. The servo current is now bounded at 50 uA by a tanh, and each rail level is a pair of DC sweeps from mid code up and down, so every point starts from its neighbour's solution. Code 0 did not converge from scratch, while mid code does.

1.13 Operating point at slow_cold
----------------------------------

With integrator1's trim chains in the loop benches, the operating point of stability_integrator2 failed at slow_cold (singular matrix at nodes between rppd segments, then gmin and source stepping both failed). A .nodeset of the summing nodes made it worse. The loop fixture now sets rshunt = 1e12 Ohm, which carries under 1 pA at any node, and every loop bench converged at all four corners.
