* ------------------------------------------------------------------------------
* conversion.sp    Whole modulator converting a DC rail
* ------------------------------------------------------------------------------

.include spice/railmeter.spice

.param vrail=1.0 duty=0.5
.param count_cycles=384

.include modulator_run.spice

.end
