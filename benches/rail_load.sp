* ------------------------------------------------------------------------------
* rail_load.sp    Rail current at 1.3 V, gain code 0000000
* ------------------------------------------------------------------------------

.include loop_fixture.spice

vjoin1 sum1_amp sum1 0
vjoin2 sum2_amp sum2 0

.control
let level = vdd
let bit0 = 0
let bit1 = 0
let current_ua = 0
alter vrail_source dc = 1.3
alter vgain_code dc = 0
alter vbit dc = 0
op
let bit0 = -1e6 * i(vrail_source)
alter vbit dc = $&level
op
let bit1 = -1e6 * i(vrail_source)
let current_ua = bit0
if bit1 > bit0
  let current_ua = bit1
end
echo "current_ua = $&current_ua"
.endc
.end
