* ------------------------------------------------------------------------------
* swing.sp    Whole modulator at the ends of the rail range
* ------------------------------------------------------------------------------

.include spice/railmeter.spice

.param vrail=1.3 duty=0.5
.param period=125n
.param clock_start=0.5u
* The loop reaches its steady pattern from power-up in 20 to 26 cycles at the
* four corners (design failure 1.5), so 32 start-up cycles at 0.95 V come first.
.param startup_cycles=32 settle_cycles=32 count_cycles=160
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

.include modulator_run.spice

.end
