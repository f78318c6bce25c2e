* ------------------------------------------------------------------------------
* stability_integrator1_block.sp    Loop gain of OTA1, integrator1 alone
* ------------------------------------------------------------------------------

* Integrator1 is the only block here, so that the drawn block is judged alone.
* Its neighbours stand as their DC levels and impedances: the bias leaf's
* current sink, the vcm tap (two strings of four 12.5 kOhm units, 5 pF), the
* DAC's ON resistance and integrator2's input network into its virtual ground.

.option rshunt=1e12
.param out1_target=0.5 servo_gm=1m servo_limit=50u
.param r2=100k cff=3.5p

* supplies, references and the rail
vvdda  vdda 0 {vdd}
vrail_source rail_source 0 0.975
rrail  rail_source rail 100
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10

* bias leaf and vcm tap
ibias_int1 bias 0 {ibias}
vvcm_source vcm_source 0 {vref/2}
rvcm   vcm_source vcm 25k
cvcm   vcm 0 5p

* DAC at bit 0
vdac1_source dac1_source 0 {vref}
rdac1_on dac1_source dac1 300
cdac1  dac1 0 30f

* integrator2's input: R2 and Cff into sum2, which OTA2 holds at vcm
vsum2  sum2 0 {vref/2}
rload2 out1 sum2 {r2}
cload2 out1 sum2 {cff}
cwire_out1 out1 0 40f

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

xintegrator1 vdda 0 rail vref vcm dac1 bias
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ sum1 sum1_amp out1 integrator1

* DC servo on out1, bounded, with its pole far below crossover
bservo1 error1 0 v=v(out1)-out1_target
rservo1 error1 filtered1 1meg
cservo1 filtered1 0 1
bcurrent1 0 sum1 i=servo_limit*tanh(servo_gm*v(filtered1)/servo_limit)

* probe between sum1 and the OTA input
vprobe sum1_amp sum1 dc 0 ac 1
iprobe 0 sum1_amp dc 0 ac 0

.control
ac dec 40 10 3g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3g
wrdata loopgain.dat ac1.v(sum1) ac1.v(sum1_amp) ac2.i(vprobe)
.endc
.end
