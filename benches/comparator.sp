* ------------------------------------------------------------------------------
* comparator.sp    Comparator offset, hysteresis and bit delay
* ------------------------------------------------------------------------------

* A 1e12 Ohm shunt on every node carries under 1 pA. Without it, one mismatch
* sample stopped on a timestep too small where out2 sat at the threshold.
.option rshunt=1e12

.param period=125n
.param clock_start=0.5u
.param ramp_span=30m ramp_cycles=30 toggle_cycles=8 overdrive=100m
.param ramp_start={clock_start + 4*period}
.param ramp_top={ramp_start + ramp_cycles*period}
.param ramp_end={ramp_top + ramp_cycles*period}
.param toggle_end={ramp_end + toggle_cycles*period}
.param stop_time={toggle_end + period}
.csparam vdd={vdd}
.csparam vref={vref}
.csparam period={period}
.csparam stop_time={stop_time}

* supplies and references
vvdda  vdda 0 pwl(0 0 0.3u {vdd})
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
cvref  vref 0 1p
vvcm   vcm 0 {vref/2}

* clock, 200 ps edges through 50 Ohm
vclk   clk_source 0 pulse(0 {vdd} {clock_start} 200p 200p {period/2 - 200p} {period})
rclk   clk_source clk 50

* out2: a slow ramp up and down through the threshold, then a square wave at
* half the clock rate with large overdrive for the bit delay. The ramp moves
* 2 mV a cycle. At the comparator's edges OTA2's output is C2 in series with
* Cff and sum2's load (1.3 pF) plus 30 fF of wire, which takes the kickback.
vout2_ramp ramp 0 pwl(0 {vref - ramp_span} {ramp_start} {vref - ramp_span}
+ {ramp_top} {vref + ramp_span} {ramp_end} {vref - ramp_span}
+ {ramp_end + 0.25*period} {vref - overdrive})
vout2_toggle out2_source ramp pulse(0 {2*overdrive} {ramp_end + 0.25*period} 10n 10n
+ {period - 10n} {2*period})
rout2  out2_source out2 1k
cout2  out2 0 1.33p

* the comparator with the DAC and its loads, as in the modulator
xcomparator vdda 0 vref clk out2 bit bitstream comparator
xdac        vdda 0 vref bit dac1 dac2 feedback_dac
rdac1  dac1 vcm 72.6k
cdac1  dac1 0 30f
rdac2  dac2 direct 30k
cdac2  direct vcm 0.172p
cbitstream bitstream 0 20f

.save v(clk) v(out2) v(bit) v(vref)

.control
tran 0.5n $&stop_time 0 2n
echo "vdd $&vdd" > comparator.txt
echo "period $&period" >> comparator.txt
wrdata comparator.dat v(clk) v(out2) v(bit) v(vref)
.endc

.end
