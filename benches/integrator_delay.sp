* ------------------------------------------------------------------------------
* integrator_delay.sp    Delay from the bit's edge to both integrators
* ------------------------------------------------------------------------------

.option rshunt=1e12

.param period=125n
.param clock_start=0.5u
.param hold_cycles=4 edges=8
.param shift_time={clock_start + 0.5*period}
.param first_edge={clock_start + (0.5 + hold_cycles/2)*period}
.param stop_time={first_edge + edges*hold_cycles*period}
.param vrail=0.95 out1_target=0.5 out2_target=0.6 servo_gm=1m servo_limit=50u
.param drift_tau=1u drift_gm1=4u drift_gm2=0.75u
.csparam vdd={vdd}
.csparam period={period}
.csparam stop_time={stop_time}
.csparam servo_gm={servo_gm}
.csparam servo_limit={servo_limit}
.csparam drift_gm1={drift_gm1}

* supplies and references
vvdda  vdda 0 {vdd}
vrail_source rail_source 0 {vrail}
rrail  rail_source rail 100
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* clock, 200 ps edges through 50 Ohm
vclk   clk_source 0 pulse(0 {vdd} {clock_start} 200p 200p {period/2 - 200p} {period})
rclk   clk_source clk 50

* bit from the falling clock edge, runs of hold_cycles
* The source stands in for the flip-flop's output inverter (about 2 kOhm) and
* starts each edge as the clock falls through mid-supply.
vbit   bit_source 0 dc 0 pulse(0 {vdd} {first_edge + 100p} 200p 200p {hold_cycles*period - 200p} {2*hold_cycles*period})
rbit   bit_source bit 2k
cwire_bit bit 0 25f

* trim pins at mid code 1000000
rtg6 vdda trim_gain6 1k
rtg5 0 trim_gain5 1k
rtg4 0 trim_gain4 1k
rtg3 0 trim_gain3 1k
rtg2 0 trim_gain2 1k
rtg1 0 trim_gain1 1k
rtg0 0 trim_gain0 1k
rto6 vdda trim_offset6 1k
rto5 0 trim_offset5 1k
rto4 0 trim_offset4 1k
rto3 0 trim_offset3 1k
rto2 0 trim_offset2 1k
rto1 0 trim_offset1 1k
rto0 0 trim_offset0 1k

* the leaves as in railmeter.spice
xbias vdda 0 vref ibias vcm bias_int1 bias_int2 bias
xintegrator1 vdda 0 rail vref vcm dac1 bias_int1
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ sum1 sum1 out1 integrator1
xintegrator2 vdda 0 vcm out1 dac2 bias_int2 sum2 sum2 out2 integrator2
xcomparator vdda 0 vref clk out2 decision bitstream comparator
xdac vdda 0 vref bit dac1 dac2 feedback_dac
cwire_vcm   vcm       0 60f
cwire_out1  out1      0 40f
cwire_out2  out2      0 30f
cwire_dac1  dac1      0 30f
cwire_dac2  dac2      0 20f
cwire_bias1 bias_int1 0 20f
cwire_bias2 bias_int2 0 20f
cdecision   decision  0 25f
cbitstream  bitstream 0 20f

* operating-point servos, frozen during the transient
bservo1 error1 0 v=v(out1)-out1_target
rservo1 error1 filtered1 1meg
cservo1 filtered1 0 1
bcurrent1 0 sum1 i=servo_limit*tanh(servo_gm*v(filtered1)/servo_limit)
bservo2 error2 0 v=v(out2)-out2_target
rservo2 error2 filtered2 1meg
cservo2 filtered2 0 1
bcurrent2 0 sum2 i=servo_limit*tanh(servo_gm*v(filtered2)/servo_limit)

* mean DAC current
* The operating point balances sum1 with the bit at 0. From the first falling
* edge on, half the DAC's swing between bit 0 and bit 1 is added, so the mean
* current over the equal runs of ones and zeros is zero and out1 is a triangle
* about its target.
vshift_level shift_level 0 0
vshift_on shift_on 0 dc 0 pwl(0 0 {shift_time} 0 {shift_time + 1n} 1)
bshift 0 sum1 i=v(shift_level)*v(shift_on)

* slow drift servos, crossover near 50 kHz
bdrift1 drift_error1 0 v=v(out1)-out1_target
rdrift1 drift_error1 drift1 1k
cdrift1 drift1 0 {drift_tau/1k}
gdrift1 0 sum1 drift1 0 {drift_gm1}
bdrift2 drift_error2 0 v=v(out2)-out2_target
rdrift2 drift_error2 drift2 1k
cdrift2 drift2 0 {drift_tau/1k}
gdrift2 0 sum2 drift2 0 {drift_gm2}

.save v(clk) v(bit) v(out1) v(out2) v(filtered1) v(drift1)

.control
let level = vdd
let gm = servo_gm
let limit = servo_limit
let drift_gm = drift_gm1
let current0 = 0
let current1 = 0
let half_swing = 0

* servo current at each bit level
alter vbit dc = 0
op
let current0 = limit * tanh(gm * v(filtered1) / limit) + drift_gm * v(drift1)
alter vbit dc = $&level
op
let current1 = limit * tanh(gm * v(filtered1) / limit) + drift_gm * v(drift1)
alter vbit dc = 0
let half_swing = (current1 - current0) / 2
alter vshift_level dc = $&half_swing

tran 0.1n $&stop_time 0 0.2n
echo "vdd $&vdd" > integrator_delay.txt
echo "period $&period" >> integrator_delay.txt
wrdata integrator_delay.dat v(clk) v(bit) v(out1) v(out2)
.endc
.end
