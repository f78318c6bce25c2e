* ------------------------------------------------------------------------------
* trim_range.sp    Static charge balance at the trim codes' ends
* ------------------------------------------------------------------------------

.include loop_fixture.spice

.param code_step=63
.csparam code_step={code_step}

vjoin1 sum1_amp sum1 0
vjoin2 sum2_amp sum2 0

.control
let level = vdd
let gm = servo_gm
let limit = servo_limit
let step = code_step
let sweep0 = 0
let sweep1 = 0
let codes = 0
let index = 0
let code = 0
let current0 = 0
let current1 = 0
let ota1_input_mv = 0
let ota2_input_mv = 0
let down_step = 0
shell rm -f trim.dat

* one line per rail level and code pair: vrail gain offset I(bit 0) I(bit 1)
* The gain code is swept at both rail ends, the offset code at 0.975 V, each as DC
* sweeps up and down from mid code, so that every point starts from its
* neighbour's solution. Mid code converges from scratch where code 0 may not.
* A code step of 63 takes codes 0, 64 and 127 only.
foreach rail 0.7 1.25 0.975
  alter vrail_source dc = $rail
  alter vgain_code dc = 64
  alter voffset_code dc = 64
  set swept = vgain_code
  set swept_node = gain_code
  if $rail = 0.975
    set swept = voffset_code
    set swept_node = offset_code
  end
  foreach direction 1 -1
    set last = 127
    set increment = $&step
    if $direction < 0
      set last = 0
      let down_step = -1
      if step > 1
        let down_step = -64
      end
      set increment = $&down_step
    end
    alter vbit dc = 0
    dc $swept 64 $last $increment
    let sweep0 = limit * tanh(gm * v(filtered1) / limit)
    let codes = floor(v($swept_node) + 0.5)
    alter vbit dc = $&level
    dc $swept 64 $last $increment
    let sweep1 = limit * tanh(gm * v(filtered1) / limit)
    let index = 0
    if $direction < 0
      let index = 1
    end
    while index < length(sweep0)
      let code = codes[index]
      let current0 = sweep0[index]
      let current1 = sweep1[index]
      if $rail = 0.975
        echo "$rail 64 $&code $&current0 $&current1" >> trim.dat
      else
        echo "$rail $&code 64 $&current0 $&current1" >> trim.dat
      end
      let index = index + 1
    end
    alter $swept dc = 64
  end
end

* OTA input errors at mid codes, with out1 and out2 at their mean levels
alter vrail_source dc = 0.975
alter vgain_code dc = 64
alter voffset_code dc = 64
alter vbit dc = 0
op
let ota1_input_mv = 1000 * (v(sum1) - v(vcm))
let ota2_input_mv = 1000 * (v(sum2) - v(vcm))
echo "ota1_input_mv = $&ota1_input_mv"
echo "ota2_input_mv = $&ota2_input_mv"
.endc
.end
