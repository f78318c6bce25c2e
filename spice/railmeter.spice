* ------------------------------------------------------------------------------
* railmeter.spice    Rail telemetry modulator, leaves joined
* ------------------------------------------------------------------------------

.subckt railmeter vdda vssa rail vref ibias clk
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ bitstream

* bias and vcm
xbias      vdda vssa vref ibias vcm bias_int1 bias_int2 bias

* first integrator, rail input and trim
xintegrator1 vdda vssa rail vref vcm dac1 bias_int1
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ sum1 sum1 out1 integrator1

* second integrator
xintegrator2 vdda vssa vcm out1 dac2 bias_int2 sum2 sum2 out2 integrator2

* decision and feedback
xcomparator vdda vssa vref clk out2 bit bitstream comparator
xdac        vdda vssa vref bit dac1 dac2 feedback_dac

* wire loads between leaves, estimated
cwire_vcm   vcm       vssa 60f
cwire_out1  out1      vssa 40f
cwire_out2  out2      vssa 30f
cwire_dac1  dac1      vssa 30f
cwire_dac2  dac2      vssa 20f
cwire_bit   bit       vssa 25f
cwire_bias1 bias_int1 vssa 20f
cwire_bias2 bias_int2 vssa 20f
cwire_vref  vref      vssa 40f

.ends railmeter
