* ------------------------------------------------------------------------------
* loop_fixture.spice    Both integrators held by DC servos
* ------------------------------------------------------------------------------

* A 1e12 Ohm shunt on every node lets the operating point converge at every
* corner. It carries under 1 pA, against microamperes in the summing nodes.
.option rshunt=1e12

.param vrail=0.975 out1_target=0.5 out2_target=0.6 servo_gm=1m
.param gain_code=64 offset_code=64 bit_level=0
.csparam vdd={vdd}
.csparam servo_gm={servo_gm}
.csparam servo_limit={servo_limit}

* supplies and references
vvdda  vdda 0 {vdd}
vrail_source rail_source 0 {vrail}
rrail  rail_source rail 100
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* static pins through 1 kOhm
vbit   bit_source 0 {bit_level*vdd}
rbit   bit_source bit 1k
vclk   clk_source 0 0
rclk   clk_source clk 50
* trim codes as two swept voltages, one bit per source
vgain_code gain_code 0 {gain_code}
voffset_code offset_code 0 {offset_code}
.func trim_bit(code, weight) {vdd*(floor((code+0.5)/weight)-2*floor((code+0.5)/(2*weight)))}
btg6 tg6 0 v=trim_bit(v(gain_code), 64)
btg5 tg5 0 v=trim_bit(v(gain_code), 32)
btg4 tg4 0 v=trim_bit(v(gain_code), 16)
btg3 tg3 0 v=trim_bit(v(gain_code), 8)
btg2 tg2 0 v=trim_bit(v(gain_code), 4)
btg1 tg1 0 v=trim_bit(v(gain_code), 2)
btg0 tg0 0 v=trim_bit(v(gain_code), 1)
bto6 to6 0 v=trim_bit(v(offset_code), 64)
bto5 to5 0 v=trim_bit(v(offset_code), 32)
bto4 to4 0 v=trim_bit(v(offset_code), 16)
bto3 to3 0 v=trim_bit(v(offset_code), 8)
bto2 to2 0 v=trim_bit(v(offset_code), 4)
bto1 to1 0 v=trim_bit(v(offset_code), 2)
bto0 to0 0 v=trim_bit(v(offset_code), 1)
rtg6 tg6 trim_gain6 1k
rtg5 tg5 trim_gain5 1k
rtg4 tg4 trim_gain4 1k
rtg3 tg3 trim_gain3 1k
rtg2 tg2 trim_gain2 1k
rtg1 tg1 trim_gain1 1k
rtg0 tg0 trim_gain0 1k
rto6 to6 trim_offset6 1k
rto5 to5 trim_offset5 1k
rto4 to4 trim_offset4 1k
rto3 to3 trim_offset3 1k
rto2 to2 trim_offset2 1k
rto1 to1 trim_offset1 1k
rto0 to0 trim_offset0 1k

* the leaves as in railmeter.spice
xbias vdda 0 vref ibias vcm bias_int1 bias_int2 bias
xintegrator1 vdda 0 rail vref vcm dac1 bias_int1
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ sum1 sum1_amp out1 integrator1
xintegrator2 vdda 0 vcm out1 dac2 bias_int2 sum2 sum2_amp out2 integrator2
xcomparator vdda 0 vref clk out2 decision bitstream comparator
xdac vdda 0 vref bit dac1 dac2 feedback_dac
cwire_vcm   vcm       0 60f
cwire_out1  out1      0 40f
cwire_out2  out2      0 30f
cwire_dac1  dac1      0 30f
cwire_dac2  dac2      0 20f
cwire_bias1 bias_int1 0 20f
cwire_bias2 bias_int2 0 20f
cbitstream  bitstream 0 20f

* DC servos
* Each holds its integrator's output at the target through a pole near 1e-7 Hz,
* so it sets the operating point and is absent from every AC figure. The current
* is bounded at 50 uA, because an unbounded servo gave operating points with the
* summing node far outside the supplies.
.param servo_limit=50u
bservo1 error1 0 v=v(out1)-out1_target
rservo1 error1 filtered1 1meg
cservo1 filtered1 0 1
bcurrent1 0 sum1 i=servo_limit*tanh(servo_gm*v(filtered1)/servo_limit)
bservo2 error2 0 v=v(out2)-out2_target
rservo2 error2 filtered2 1meg
cservo2 filtered2 0 1
bcurrent2 0 sum2 i=servo_limit*tanh(servo_gm*v(filtered2)/servo_limit)
