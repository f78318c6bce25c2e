* ------------------------------------------------------------------------------
* swing.sp    Whole modulator at both ends of the rail range
* ------------------------------------------------------------------------------

.include spice/railmeter.spice

* One transient covers both ends: start-up at mid-scale, then 0.6 V, then 1.3 V,
* each with its own settling and count.
.param duty=0.5 low_rail=0.6 high_rail=1.3
.param period=125n
.param clock_start=0.5u
.param startup_cycles=32 settle_cycles=32 count_cycles=160
.param low_skip={startup_cycles + settle_cycles}
.param high_skip={low_skip + count_cycles + settle_cycles + 1}
.param low_step={clock_start + (startup_cycles - 0.5)*period}
.param low_start={clock_start + low_skip*period}
.param low_end={low_start + count_cycles*period}
.param high_step={low_end + 0.5*period}
.param high_start={clock_start + high_skip*period}
.param high_end={high_start + count_cycles*period}
.param stop_time={high_end + 0.6*period}
.csparam vdd={vdd}
.csparam vref={vref}
.csparam period={period}
.csparam low_rail={low_rail}
.csparam high_rail={high_rail}
.csparam low_skip={low_skip}
.csparam high_skip={high_skip}
.csparam count_cycles={count_cycles}
.csparam low_start={low_start}
.csparam low_end={low_end}
.csparam high_start={high_start}
.csparam high_end={high_end}
.csparam stop_time={stop_time}

vrail_source rail_source 0 pwl(0 0.95 {low_step} 0.95 {low_step + 10n} {low_rail}
+ {high_step} {low_rail} {high_step + 10n} {high_rail})
.include modulator_sources.spice

.save v(clk) v(bitstream) v(xdut.out1) v(xdut.out2)
.option klu reltol=2e-4

* Each extreme is printed once for each end, and each value is judged.
.control
tran 1n $&stop_time 0 2n
meas tran out1_min_low min v(xdut.out1) from=$&low_start to=$&low_end
meas tran out1_max_low max v(xdut.out1) from=$&low_start to=$&low_end
meas tran out2_min_low min v(xdut.out2) from=$&low_start to=$&low_end
meas tran out2_max_low max v(xdut.out2) from=$&low_start to=$&low_end
meas tran out1_min_high min v(xdut.out1) from=$&high_start to=$&high_end
meas tran out1_max_high max v(xdut.out1) from=$&high_start to=$&high_end
meas tran out2_min_high min v(xdut.out2) from=$&high_start to=$&high_end
meas tran out2_max_high max v(xdut.out2) from=$&high_start to=$&high_end
echo "out1_min = $&out1_min_low"
echo "out1_min = $&out1_min_high"
echo "out1_max = $&out1_max_low"
echo "out1_max = $&out1_max_high"
echo "out2_min = $&out2_min_low"
echo "out2_min = $&out2_min_high"
echo "out2_max = $&out2_max_low"
echo "out2_max = $&out2_max_high"
echo "windows 2" > modulator.txt
echo "vrail1 $&low_rail" >> modulator.txt
echo "skip1 $&low_skip" >> modulator.txt
echo "count1 $&count_cycles" >> modulator.txt
echo "vrail2 $&high_rail" >> modulator.txt
echo "skip2 $&high_skip" >> modulator.txt
echo "count2 $&count_cycles" >> modulator.txt
echo "vdd $&vdd" >> modulator.txt
echo "vref $&vref" >> modulator.txt
echo "period $&period" >> modulator.txt
wrdata modulator.dat v(clk) v(bitstream) v(xdut.out1)
.endc

.end
