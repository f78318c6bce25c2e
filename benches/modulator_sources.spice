* ------------------------------------------------------------------------------
* modulator_sources.spice    Sources and load of the whole modulator
* ------------------------------------------------------------------------------

* The bench drives rail_source and sets period, clock_start and duty.

* supplies and references
vvdda  vdda 0 pwl(0 0 0.5u {vdd})
rrail  rail_source rail 100
vvref_source vref_source 0 {vref}
rvref  vref_source vref 10
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* clock, 200 ps edges through 50 Ohm
vclk   clk_source 0 pulse(0 {vdd} {clock_start} 200p 200p {duty*period - 200p} {period})
rclk   clk_source clk 50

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

xdut vdda 0 rail vref ibias clk
+ trim_gain6 trim_gain5 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ trim_offset6 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ bitstream railmeter
cbitstream bitstream 0 20f
