* ------------------------------------------------------------------------------
* swing.sp    Whole modulator at the ends of the rail range
* ------------------------------------------------------------------------------

.include spice/railmeter.spice

.param vrail=1.3 duty=0.5
.param count_cycles=160

.include modulator_run.spice

.end
