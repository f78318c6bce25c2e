* ------------------------------------------------------------------------------
* settling_integrator2.sp    Direct-path step of out2 within half a cycle
* ------------------------------------------------------------------------------

.param period=125n
.param clock_start=0.5u
.param first_step={clock_start + 4.5*period + 300p}
.param second_step={clock_start + 10.5*period + 300p}
.param stop_time={clock_start + 14*period}
.param out2_target=0.7 servo_gm=1m
.csparam vdd={vdd}
.csparam period={period}
.csparam stop_time={stop_time}

* supplies and references
vvdda  vdda 0 {vdd}
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* out1 held at its mean level, so that R2 and R2g carry equal currents
vout1  out1_source 0 0.5
rout1  out1_source out1 1k

* clock, and bit stepping just after two falling edges
vclk   clk_source 0 pulse(0 {vdd} {clock_start} 200p 200p {period/2 - 200p} {period})
rclk   clk_source clk 50
vbit   bit_source 0 pwl(0 0 {first_step} 0 {first_step + 100p} {vdd} {second_step} {vdd} {second_step + 100p} 0)
rbit   bit_source bit 1k

xbias vdda 0 vref ibias vcm bias_int1 bias_int2 bias
xintegrator2 vdda 0 vcm out1 dac2 bias_int2 sum2 sum2 out2 integrator2
xcomparator vdda 0 vref clk out2 decision bitstream comparator
xdac vdda 0 vref bit dac1 dac2 feedback_dac
rdac1_load dac1 sum1_model 72.6k
vsum1_model sum1_model 0 0.3
rbias1_load vdda bias_int1 50k
cwire_vcm   vcm       0 60f
cwire_out2  out2      0 30f
cwire_dac2  dac2      0 20f
cbitstream  bitstream 0 20f

* slow servo on out2, a constant current over the run
* out2 is held above vref, so every decision and its kickback stay the same through both steps.
bservo2 error2 0 v=v(out2)-out2_target
rservo2 error2 filtered2 1meg
cservo2 filtered2 0 1
gservo2 0 sum2 filtered2 0 {servo_gm}

.save v(clk) v(bit) v(out2)

.control
tran 0.5n $&stop_time 0 0.5n
echo "vdd $&vdd" > settling.txt
echo "period $&period" >> settling.txt
wrdata settling.dat v(clk) v(bit) v(out2)
.endc
.end
