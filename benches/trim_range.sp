* ------------------------------------------------------------------------------
* trim_range.sp    Static charge balance at the trim codes' ends
* ------------------------------------------------------------------------------

.include loop_fixture.spice

* Dynamic gmin stepping in factors of 3 in place of 10, which solves every
* operating point of these sweeps on the extracted integrator1 (design
* failure 1.70)
.option gminfactor=3

.param code_step=63
.csparam code_step={code_step}

vjoin1 sum1_amp sum1 0
vjoin2 sum2_amp sum2 0

.control
let level = vdd
let gm = servo_gm
let limit = servo_limit
let step = code_step
let code = 0
let last = 0
let increment = 0
let current0 = 0
let current1 = 0
let dac_step = 0
let both = 0
let ota1_input_mv = 0
let ota2_input_mv = 0
shell rm -f trim.dat

* one line per rail level and code pair: vrail gain offset I(bit 0) I(bit 1)
* The gain code is stepped at both rail ends, the offset code at 0.975 V, up
* and down from mid code, each code with an operating point of its own. A DC
* sweep across the bits' jumps stopped with "timestep too small" on the
* extracted integrator1, where an operating point falls back to gmin and
* source stepping and converges (design failure 1.65). A code step of 63
* takes codes 64, 127 and 0 only. With a code step of 1 the DAC's bit 1 is
* solved at mid code alone, and I(bit 1) at every other code is I(bit 0) less
* the mid code's difference: the DAC's current depends on sum1 and its own
* levels only, which the servo holds, and the steps use only I(bit 0) + I(bit 1).
foreach rail 0.7 1.25 0.975
  alter vrail_source dc = $rail
  alter vgain_code dc = 64
  alter voffset_code dc = 64
  set swept = vgain_code
  if $rail = 0.975
    set swept = voffset_code
  end
  foreach direction 1 -1
    let code = 64
    let last = 127
    let increment = step
    if $direction < 0
      let code = 63
      let last = 0
      let increment = -1
      if step > 1
        let code = 0
      end
    end
    while (code - last) * increment <= 0
      alter $swept dc = $&code
      alter vbit dc = 0
      op
      let current0 = limit * tanh(gm * v(filtered1) / limit)
      let both = (step gt 1) + (code eq 64)
      if both > 0
        alter vbit dc = $&level
        op
        let current1 = limit * tanh(gm * v(filtered1) / limit)
        let dac_step = current0 - current1
      else
        let current1 = current0 - dac_step
      end
      if $rail = 0.975
        echo "$rail 64 $&code $&current0 $&current1" >> trim.dat
      else
        echo "$rail $&code 64 $&current0 $&current1" >> trim.dat
      end
      let code = code + increment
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
