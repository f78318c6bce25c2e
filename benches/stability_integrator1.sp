* ------------------------------------------------------------------------------
* stability_integrator1.sp    Loop gain of OTA1 in its integrator
* ------------------------------------------------------------------------------

.include loop_fixture.spice

* probe between sum1 and the OTA input
vprobe sum1_amp sum1 dc 0 ac 1
iprobe 0 sum1_amp dc 0 ac 0
vjoin2 sum2_amp sum2 0

.control
ac dec 40 10 3g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3g
wrdata loopgain.dat ac1.v(sum1) ac1.v(sum1_amp) ac2.i(vprobe)
.endc
.end
