* ------------------------------------------------------------------------------
* recovery.sp    Whole modulator recovering from a rail overload
* ------------------------------------------------------------------------------

.include spice/railmeter.spice

.param vrail=1.0 event_level=1.45 duty=0.5
.param period=125n
.param clock_start=0.5u
.param startup_cycles=32 before_cycles=32 event_cycles=64 after_cycles=640
.param event_start={clock_start + (startup_cycles + before_cycles - 0.5)*period}
.param event_end={event_start + event_cycles*period}
.param stop_time={event_end + (after_cycles + 0.6)*period}
.csparam vdd={vdd}
.csparam vrail={vrail}
.csparam period={period}
.csparam clock_start={clock_start}
.csparam event_end={event_end}
.csparam stop_time={stop_time}

* The loop starts up at mid-scale, converts 1.0 V, then the rail is held at
* event_level and comes back.
vrail_source rail_source 0 pwl(0 0.95 {event_start - before_cycles*period} 0.95
+ {event_start - before_cycles*period + 10n} {vrail} {event_start} {vrail} {event_start + 10n} {event_level}
+ {event_end} {event_level} {event_end + 10n} {vrail})
.include modulator_sources.spice

.save v(clk) v(bitstream) v(xdut.out1) v(xdut.out2)
.option klu reltol=2e-4

.control
tran 1n $&stop_time 0 2n
echo "vrail $&vrail" > recovery.txt
echo "vdd $&vdd" >> recovery.txt
echo "period $&period" >> recovery.txt
echo "clock_start $&clock_start" >> recovery.txt
echo "event_end $&event_end" >> recovery.txt
wrdata recovery.dat v(clk) v(bitstream) v(xdut.out1) v(xdut.out2)
.endc

.end
