* ------------------------------------------------------------------------------
* stability_integrator2.sp    Loop gain of OTA2 in its integrator
* ------------------------------------------------------------------------------

.include loop_fixture.spice

* probe between sum2 and the OTA input
vprobe sum2_amp sum2 dc 0 ac 1
iprobe 0 sum2_amp dc 0 ac 0
vjoin1 sum1_amp sum1 0

.control
ac dec 40 10 3g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3g
wrdata loopgain.dat ac1.v(sum2) ac1.v(sum2_amp) ac2.i(vprobe)
.endc
.end
