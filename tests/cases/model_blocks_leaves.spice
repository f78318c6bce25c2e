* ------------------------------------------------------------------------------
* model_blocks_leaves.spice    Two small integrators for the netlist reader
* ------------------------------------------------------------------------------

.subckt integrator1 vdda vssa rail vref vcm dac1 bias
+ trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ sum1 sum1_amp out1
* rail path and gain stages
XRIN1 rail gain6 vssa rppd w=1u l=23.3u m=1 b=0
XMG5 gain6 trim_gain5 gain5 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
XMG4 gain5 trim_gain4 gain4 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
XMG3 gain4 trim_gain3 gain3 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
XMG2 gain3 trim_gain2 gain2 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
XMG1 gain2 trim_gain1 gain1 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
XMG0 gain1 trim_gain0 sum1 vssa sg13_lv_nmos w=24u l=0.13u ng=1 m=1
* DAC resistor and offset chain
XRD1 dac1 rdac_1 vssa rppd w=1u l=23.3u m=1 b=0
XRD2 rdac_1 sum1 vssa rppd w=1u l=23.3u m=1 b=0
XMO5 sum1 trim_offset5 offset5 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMO4 offset5 trim_offset4 offset4 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMO3 offset4 trim_offset3 offset3 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMO2 offset3 trim_offset2 offset2 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMO1 offset2 trim_offset1 offset1 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XMO0 offset1 trim_offset0 offset0 vssa sg13_lv_nmos w=16u l=0.13u ng=1 m=1
XRO1 offset0 roff_1 vssa rppd w=1u l=23.3u m=1 b=0
XRO2 roff_1 vssa vssa rppd w=1u l=23.3u m=1 b=0
XRO3 roff_1 vssa vssa rppd w=1u l=23.3u m=1 b=0
* integrating capacitor, its series resistor, Rbal and the gate level
XC1A sum1 c1_bottom cap_cmim w=47.85u l=47.85u m=1
XC1B c1_bottom sum1 cap_cmim w=47.85u l=47.85u m=1
Cw0 sum1 c1_bottom 1.5f
Cw1 c1_bottom vssa 2f
XRZ c1_bottom out1 vssa rppd w=1u l=7.5u m=1 b=0
XRB1 vref rbal_1 vssa rppd w=1u l=96u m=1 b=0
XRB2 rbal_1 out1 vssa rppd w=1u l=96u m=1 b=0
Rfloat0 rbal_1 0 1e15
XRGL gate_level vref vssa rppd w=0.5u l=276u m=1 b=0
XMPG gate_level bias vdda vdda sg13_lv_pmos w=10u l=2u ng=1 m=1
XMP2 f2 sum1_amp tail tail sg13_lv_pmos w=400u l=1.2u ng=40 m=1
.ends

.subckt integrator2 vdda vssa vcm out1 dac2 bias sum2 sum2_amp out2
XR2A out1 r2_mid vssa rppd w=0.5u l=98.2u m=1 b=0
XR2B r2_mid sum2 vssa rppd w=0.5u l=98.2u m=1 b=0
XR2C r2_mid sum2 vssa rppd w=0.5u l=98.2u m=1 b=0
XR2GA sum2 r2g_lower vssa rppd w=0.5u l=98.2u m=1 b=0
XR2GB r2g_lower vssa vssa rppd w=0.5u l=98.2u m=1 b=0
XC2 out2 sum2 cap_cmim w=40.8u l=40.8u m=1
XCFF out1 sum2 cap_cmim w=48.25u l=48.25u m=1
XCD direct sum2 cap_cmim w=13.24u l=13.24u m=1
XRD dac2 direct vssa rppd w=0.5u l=37.1u m=1 b=0
XM2 mirror sum2_amp tail tail sg13_lv_pmos w=40u l=1u ng=8 m=1
.ends
