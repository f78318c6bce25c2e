v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------
* feedback_dac.sch    Two-output NRZ feedback DAC switched from vref
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
feedback_dac.sch   Two-output NRZ feedback DAC switched from vref
------------------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -120 -520 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -120 -480 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -120 -440 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -120 -400 0 0 {name=p4 lab=bit}
C {devices/opin.sym} -120 -360 0 0 {name=p5 lab=dac1}
C {devices/opin.sym} -120 -320 0 0 {name=p6 lab=dac2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MAP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l3 sig_type=std_logic lab=dac2_stage1}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {small, bit sees two inverter inputs} 140 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MAN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l5 sig_type=std_logic lab=dac2_stage1}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l6 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -40 2 0 {name=l8 sig_type=std_logic lab=vssa}
T {small, bit sees two inverter inputs} 140 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MAP2
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l10 sig_type=std_logic lab=dac2_stage1}
C {devices/lab_pin.sym} 480 -270 2 0 {name=l11 sig_type=std_logic lab=dac2_stage2}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {taper toward MAP3 and MAN3} 400 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -40 0 0 {name=MAN2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 -70 2 0 {name=l13 sig_type=std_logic lab=dac2_stage2}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l14 sig_type=std_logic lab=dac2_stage1}
C {devices/lab_pin.sym} 480 -10 2 0 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 -40 2 0 {name=l16 sig_type=std_logic lab=vssa}
T {taper toward MAP3 and MAN3} 400 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MAP3
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l18 sig_type=std_logic lab=dac2_stage2}
C {devices/lab_pin.sym} 740 -270 2 0 {name=l19 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 740 -300 2 0 {name=l20 sig_type=std_logic lab=vdda}
T {drives M2N gate, sets dac2 fall} 660 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -40 0 0 {name=MAN3
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -70 2 0 {name=l21 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l22 sig_type=std_logic lab=dac2_stage2}
C {devices/lab_pin.sym} 740 -10 2 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 -40 2 0 {name=l24 sig_type=std_logic lab=vssa}
T {fast fall for M2P turn-on} 660 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MCP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 220 290 2 0 {name=l27 sig_type=std_logic lab=dac1_stage1}
C {devices/lab_pin.sym} 220 260 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {small, bit sees two inverter inputs} 140 310 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MCN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 490 2 0 {name=l29 sig_type=std_logic lab=dac1_stage1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l30 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 220 550 2 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 520 2 0 {name=l32 sig_type=std_logic lab=vssa}
T {small, bit sees two inverter inputs} 140 570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=MCP2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 230 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 260 0 0 {name=l34 sig_type=std_logic lab=dac1_stage1}
C {devices/lab_pin.sym} 480 290 2 0 {name=l35 sig_type=std_logic lab=dac1_stage2}
C {devices/lab_pin.sym} 480 260 2 0 {name=l36 sig_type=std_logic lab=vdda}
T {weak, delays the dac1 fall} 400 310 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=MCN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 490 2 0 {name=l37 sig_type=std_logic lab=dac1_stage2}
C {devices/lab_pin.sym} 440 520 0 0 {name=l38 sig_type=std_logic lab=dac1_stage1}
C {devices/lab_pin.sym} 480 550 2 0 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 520 2 0 {name=l40 sig_type=std_logic lab=vssa}
T {strong, advances the dac1 rise} 400 570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MCP3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 230 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=dac1_stage2}
C {devices/lab_pin.sym} 740 290 2 0 {name=l43 sig_type=std_logic lab=dac1_stage3}
C {devices/lab_pin.sym} 740 260 2 0 {name=l44 sig_type=std_logic lab=vdda}
T {skewed up, advances the dac1 rise} 660 310 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MCN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 490 2 0 {name=l45 sig_type=std_logic lab=dac1_stage3}
C {devices/lab_pin.sym} 700 520 0 0 {name=l46 sig_type=std_logic lab=dac1_stage2}
C {devices/lab_pin.sym} 740 550 2 0 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 520 2 0 {name=l48 sig_type=std_logic lab=vssa}
T {skewed down, delays the dac1 fall} 660 570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=MBP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 260 0 0 {name=l50 sig_type=std_logic lab=dac1_stage3}
C {devices/lab_pin.sym} 1000 290 2 0 {name=l51 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 1000 260 2 0 {name=l52 sig_type=std_logic lab=vdda}
T {weak rise, centres skew on slow corners} 920 310 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 520 0 0 {name=MBN
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 490 2 0 {name=l53 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 960 520 0 0 {name=l54 sig_type=std_logic lab=dac1_stage3}
C {devices/lab_pin.sym} 1000 550 2 0 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1000 520 2 0 {name=l56 sig_type=std_logic lab=vssa}
T {sharp fall so M1P turns on early} 920 570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 260 0 0 {name=M1P
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l57 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l58 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 1260 290 2 0 {name=l59 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 1260 260 2 0 {name=l60 sig_type=std_logic lab=vref}
T {Ron 305 Ohm at slow_cold, Vsg = vref} 1180 310 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=M1N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 2 0 {name=l61 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l62 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 1260 550 2 0 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1260 520 2 0 {name=l64 sig_type=std_logic lab=vssa}
T {Ron near M1P, holds dac1 low} 1180 570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -300 0 0 {name=M2P
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 2 0 {name=l65 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l66 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 1000 -270 2 0 {name=l67 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 1000 -300 2 0 {name=l68 sig_type=std_logic lab=vref}
T {charges Cd within 100 ps of dac1 at slow_cold} 920 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -40 0 0 {name=M2N
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -70 2 0 {name=l69 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l70 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 1000 -10 2 0 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1000 -40 2 0 {name=l72 sig_type=std_logic lab=vssa}
T {discharges Cd in step with dac1} 920 10 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1500 260 0 0 {name=CW1
m=1
value=30f}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l73 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l74 sig_type=std_logic lab=vssa}
T {estimated wire load} 1440 310 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1240 -300 0 0 {name=CW2
m=1
value=20f}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l75 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l76 sig_type=std_logic lab=vssa}
T {estimated wire load} 1180 -250 0 0 0.2 0.2 {layer=4}
T {Wire loads CW1 and CW2 are estimates, not devices.} 1400 700 0 0 0.3 0.3 {}
T {The output stages run from vref, so the DAC levels are vref and vssa.} 200 700 0 0 0.3 0.3 {}
T {The dac1 chain rises about 150 ps sooner after bit than it falls. This cancels the comparator's slower bit fall,
so dac1's edges match when timed from the clock. M1P's vref gate drive slows the rise by about 100 ps
at slow_cold against slow_hot, and the skew is centred between the two.} 200 760 0 0 0.3 0.3 {}
