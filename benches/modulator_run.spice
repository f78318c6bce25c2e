* ------------------------------------------------------------------------------
* modulator_run.spice    Sources, load and run of a whole-modulator bench
* ------------------------------------------------------------------------------

* The bench sets vrail, duty and count_cycles before it includes this file.
.param period=125n
.param clock_start=0.5u
* The loop reaches its steady pattern from power-up in 20 to 26 cycles at the
* four corners (design failure 1.5), so 32 start-up cycles at 0.95 V come first.
.param startup_cycles=32 settle_cycles=32
.param step_time={clock_start + (startup_cycles - 0.5)*period}
.param settle_end={clock_start + (startup_cycles + settle_cycles)*period}
.param count_end={settle_end + count_cycles*period}
.param stop_time={count_end + 0.6*period}
.csparam vrail={vrail}
.csparam vdd={vdd}
.csparam vref={vref}
.csparam period={period}
.csparam skip_cycles={startup_cycles + settle_cycles}
.csparam count_cycles={count_cycles}
.csparam stop_time={stop_time}
.csparam settle_end={settle_end}
.csparam count_end={count_end}

* supplies and references
* The loop starts up with the rail at mid-scale, then the rail steps to its level.
vvdda  vdda 0 pwl(0 0 0.5u {vdd})
vrail_source rail_source 0 pwl(0 0.95 {step_time} 0.95 {step_time + 10n} {vrail})
rrail  rail_source rail 100
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* clock, 200 ps edges through 50 Ohm
vclk   clk_source 0 pulse(0 {vdd} {clock_start} 200p 200p {duty*period - 200p} {period})
rclk   clk_source clk 50

* trim pins at mid code 1000000
rtg6 vdda trim_gain6 1k
rtg5 0 trim_gain5 1k
rtg4 0 trim_gain4 1k
rtg3 0 trim_gain3 1k
rtg2 0 trim_gain2 1k
rtg1 0 trim_gain1 1k
rtg0 0 trim_gain0 1k
rto6 vdda trim_offset6 1k
rto5 0 trim_offset5 1k
rto4 0 trim_offset4 1k
rto3 0 trim_offset3 1k
rto2 0 trim_offset2 1k
rto1 0 trim_offset1 1k
rto0 0 trim_offset0 1k

xdut vdda 0 rail vref ibias clk
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ bitstream railmeter
cbitstream bitstream 0 20f

.save v(clk) v(bitstream) v(xdut.out1) v(xdut.out2) i(vvdda)

* A 2 ns step ceiling moved no figure by more than 0.2 mV against 1 ns on a
* 64-cycle cut at typical and saved a tenth of the time (design failure 1.25).
.control
tran 1n $&stop_time 0 2n
meas tran supply_average avg i(vvdda) from=$&settle_end to=$&count_end
meas tran out1_min min v(xdut.out1) from=$&settle_end to=$&count_end
meas tran out1_max max v(xdut.out1) from=$&settle_end to=$&count_end
meas tran out2_min min v(xdut.out2) from=$&settle_end to=$&count_end
meas tran out2_max max v(xdut.out2) from=$&settle_end to=$&count_end
let supply_current_ma = -1000 * supply_average
echo "supply_current_ma = $&supply_current_ma"
echo "vrail $&vrail" > modulator.txt
echo "vdd $&vdd" >> modulator.txt
echo "skip $&skip_cycles" >> modulator.txt
echo "count $&count_cycles" >> modulator.txt
echo "vref $&vref" >> modulator.txt
echo "period $&period" >> modulator.txt
wrdata modulator.dat v(clk) v(bitstream) v(xdut.out1)
.endc
