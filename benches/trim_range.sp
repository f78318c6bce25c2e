* ------------------------------------------------------------------------------
* trim_range.sp    Static charge balance at the trim codes' ends
* ------------------------------------------------------------------------------

.include loop_fixture.spice

.param code_step=32
.csparam code_step={code_step}

vjoin1 sum1_amp sum1 0
vjoin2 sum2_amp sum2 0

.control
let level = vdd
let gm = servo_gm
let limit = servo_limit
let code = 0
let bit_weight = 0
let bit_value = 0
let current0 = 0
let current1 = 0
let gain_code = 32
let offset_code = 32
let step = code_step
let ota1_input_mv = 0
shell rm -f trim.dat

* one line per rail level and code pair: vrail gain offset I(bit 0) I(bit 1)
* The gain code is swept at both rail ends, the offset code at 0.975 V. A code
* step of 32 takes codes 0, 32 and 63 only.
foreach rail 0.7 1.25 0.975
  alter vrail_source dc = $rail
  let code = 0
  while code < 64
    let gain_code = code
    let offset_code = 32
    if $rail = 0.975
      let gain_code = 32
      let offset_code = code
    end
    let bit_weight = 32
    foreach pin 5 4 3 2 1 0
      let bit_value = level * (floor(gain_code / bit_weight) - 2 * floor(gain_code / (2 * bit_weight)))
      alter vtg$pin dc = $&bit_value
      let bit_value = level * (floor(offset_code / bit_weight) - 2 * floor(offset_code / (2 * bit_weight)))
      alter vto$pin dc = $&bit_value
      let bit_weight = bit_weight / 2
    end
    alter vbit dc = 0
    op
    let current0 = limit * tanh(gm * v(filtered1) / limit)
    alter vbit dc = $&level
    op
    let current1 = limit * tanh(gm * v(filtered1) / limit)
    echo "$rail $&gain_code $&offset_code $&current0 $&current1" >> trim.dat
    if code < 63
      let code = code + step
      if code > 63
        let code = 63
      end
    else
      let code = 64
    end
  end
end

* OTA1's input error at mid codes, where out1 sits at its mean level
alter vrail_source dc = 0.975
foreach pin 5 4 3 2 1 0
  alter vtg$pin dc = 0
  alter vto$pin dc = 0
end
alter vtg5 dc = $&level
alter vto5 dc = $&level
alter vbit dc = 0
op
let ota1_input_mv = 1000 * (v(sum1) - v(vcm))
echo "ota1_input_mv = $&ota1_input_mv"
.endc
.end
