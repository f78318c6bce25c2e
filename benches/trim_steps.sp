* ------------------------------------------------------------------------------
* trim_steps.sp    Static charge balance over every trim code
* ------------------------------------------------------------------------------

.include trim_range.sp
.param code_step=1
