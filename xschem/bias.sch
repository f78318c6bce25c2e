v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch    Bias current mirror and common-mode divider
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1
lab=vdda}
C {devices/iopin.sym} -400 -260 0 0 {name=p2
lab=vssa}
C {devices/ipin.sym} -400 -220 0 0 {name=p3
lab=vref}
C {devices/ipin.sym} -400 -180 0 0 {name=p4
lab=ibias}
C {devices/opin.sym} -400 -140 0 0 {name=p5
lab=vcm}
C {devices/opin.sym} -400 -100 0 0 {name=p6
lab=bias_int1}
C {devices/opin.sym} -400 -60 0 0 {name=p7
lab=bias_int2}
T {Cascode current mirror} -200 -120 0 0 0.4 0.4 {layer=4}
T {The mirror outputs draw their current from the consumers' PMOS diodes,
so vdda carries no current in this cell.} 1180 -200 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=125u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 0 -30 0 -60 {lab=ibias}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l_0_-60 sig_type=std_logic lab=ibias}
N 0 30 0 60 {lab=mirror_gate}
C {devices/lab_pin.sym} 0 60 0 0 {name=l_0_60 sig_type=std_logic lab=mirror_gate}
T {XM7's 5 uA lifts ibias above mirror_gate} -120 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 -30 340 -60 {lab=mirror_drain0}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l_340_-60 sig_type=std_logic lab=mirror_drain0}
N 340 30 340 60 {lab=vssa}
C {devices/lab_pin.sym} 340 60 0 0 {name=l_340_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_300_0 sig_type=std_logic lab=mirror_gate}
N 340 0 430 0 {lab=vssa}
C {devices/lab_pin.sym} 430 0 2 0 {name=l_430_0 sig_type=std_logic lab=vssa}
T {input half, long L for matching} 200 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 -30 660 -60 {lab=mirror_drain1}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l_660_-60 sig_type=std_logic lab=mirror_drain1}
N 660 30 660 60 {lab=vssa}
C {devices/lab_pin.sym} 660 60 0 0 {name=l_660_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_620_0 sig_type=std_logic lab=mirror_gate}
N 660 0 750 0 {lab=vssa}
C {devices/lab_pin.sym} 750 0 2 0 {name=l_750_0 sig_type=std_logic lab=vssa}
T {mirror unit, long L for matching} 520 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 -30 980 -60 {lab=mirror_drain2}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l_980_-60 sig_type=std_logic lab=mirror_drain2}
N 980 30 980 60 {lab=vssa}
C {devices/lab_pin.sym} 980 60 0 0 {name=l_980_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_940_0 sig_type=std_logic lab=mirror_gate}
N 980 0 1070 0 {lab=vssa}
C {devices/lab_pin.sym} 1070 0 2 0 {name=l_1070_0 sig_type=std_logic lab=vssa}
T {mirror unit, long L for matching} 840 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M7
l=2u
w=3.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 -30 1300 -60 {lab=mirror_gate}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l_1300_-60 sig_type=std_logic lab=mirror_gate}
N 1300 30 1300 60 {lab=vssa}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l_1300_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l_1260_0 sig_type=std_logic lab=mirror_gate}
N 1300 0 1390 0 {lab=vssa}
C {devices/lab_pin.sym} 1390 0 2 0 {name=l_1390_0 sig_type=std_logic lab=vssa}
T {R1's sink, 3.8 um offsets its higher Vds} 1160 75 0 0 0.25 0.25 {layer=8}
T {Cascode devices} -200 180 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 270 20 240 {lab=ibias}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_20_240 sig_type=std_logic lab=ibias}
N 20 330 20 360 {lab=mirror_drain0}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_20_360 sig_type=std_logic lab=mirror_drain0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_-20_300 sig_type=std_logic lab=ibias}
N 20 300 110 300 {lab=vssa}
C {devices/lab_pin.sym} 110 300 2 0 {name=l_110_300 sig_type=std_logic lab=vssa}
T {input diode, XM5's density} -120 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 270 340 240 {lab=bias_int1}
C {devices/lab_pin.sym} 340 240 0 0 {name=l_340_240 sig_type=std_logic lab=bias_int1}
N 340 330 340 360 {lab=mirror_drain1}
C {devices/lab_pin.sym} 340 360 0 0 {name=l_340_360 sig_type=std_logic lab=mirror_drain1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l_300_300 sig_type=std_logic lab=ibias}
N 340 300 430 300 {lab=vssa}
C {devices/lab_pin.sym} 430 300 2 0 {name=l_430_300 sig_type=std_logic lab=vssa}
T {output cascode, Vdsat 0.1 V} 200 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M6
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 270 660 240 {lab=bias_int2}
C {devices/lab_pin.sym} 660 240 0 0 {name=l_660_240 sig_type=std_logic lab=bias_int2}
N 660 330 660 360 {lab=mirror_drain2}
C {devices/lab_pin.sym} 660 360 0 0 {name=l_660_360 sig_type=std_logic lab=mirror_drain2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l_620_300 sig_type=std_logic lab=ibias}
N 660 300 750 300 {lab=vssa}
C {devices/lab_pin.sym} 750 300 2 0 {name=l_750_300 sig_type=std_logic lab=vssa}
T {output cascode, Vdsat 0.1 V} 520 375 0 0 0.25 0.25 {layer=8}
T {Common-mode divider} -200 480 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 0 570 0 540 {lab=vref}
C {devices/lab_pin.sym} 0 540 0 0 {name=l_0_540 sig_type=std_logic lab=vref}
N 0 630 0 660 {lab=divider1}
C {devices/lab_pin.sym} 0 660 0 0 {name=l_0_660 sig_type=std_logic lab=divider1}
T {matched unit, 12.5 kOhm} -120 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R3
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 320 570 320 540 {lab=divider1}
C {devices/lab_pin.sym} 320 540 0 0 {name=l_320_540 sig_type=std_logic lab=divider1}
N 320 630 320 660 {lab=divider2}
C {devices/lab_pin.sym} 320 660 0 0 {name=l_320_660 sig_type=std_logic lab=divider2}
T {matched unit, 12.5 kOhm} 200 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=R4
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 640 570 640 540 {lab=divider2}
C {devices/lab_pin.sym} 640 540 0 0 {name=l_640_540 sig_type=std_logic lab=divider2}
N 640 630 640 660 {lab=divider3}
C {devices/lab_pin.sym} 640 660 0 0 {name=l_640_660 sig_type=std_logic lab=divider3}
T {matched unit, 12.5 kOhm} 520 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R5
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 960 570 960 540 {lab=divider3}
C {devices/lab_pin.sym} 960 540 0 0 {name=l_960_540 sig_type=std_logic lab=divider3}
N 960 630 960 660 {lab=vcm}
C {devices/lab_pin.sym} 960 660 0 0 {name=l_960_660 sig_type=std_logic lab=vcm}
T {matched unit, 12.5 kOhm} 840 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=R6
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 1280 570 1280 540 {lab=vcm}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l_1280_540 sig_type=std_logic lab=vcm}
N 1280 630 1280 660 {lab=divider4}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l_1280_660 sig_type=std_logic lab=divider4}
T {matched unit, 12.5 kOhm} 1160 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R7
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 1600 570 1600 540 {lab=divider4}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l_1600_540 sig_type=std_logic lab=divider4}
N 1600 630 1600 660 {lab=divider5}
C {devices/lab_pin.sym} 1600 660 0 0 {name=l_1600_660 sig_type=std_logic lab=divider5}
T {matched unit, 12.5 kOhm} 1480 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=R8
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 1920 570 1920 540 {lab=divider5}
C {devices/lab_pin.sym} 1920 540 0 0 {name=l_1920_540 sig_type=std_logic lab=divider5}
N 1920 630 1920 660 {lab=divider6}
C {devices/lab_pin.sym} 1920 660 0 0 {name=l_1920_660 sig_type=std_logic lab=divider6}
T {matched unit, 12.5 kOhm} 1800 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 2240 600 0 0 {name=R9
w=1u
l=48u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
N 2240 570 2240 540 {lab=divider6}
C {devices/lab_pin.sym} 2240 540 0 0 {name=l_2240_540 sig_type=std_logic lab=divider6}
N 2240 630 2240 660 {lab=vssa}
C {devices/lab_pin.sym} 2240 660 0 0 {name=l_2240_660 sig_type=std_logic lab=vssa}
T {matched unit, 12.5 kOhm} 2120 675 0 0 0.25 0.25 {layer=8}
T {Decoupling} -200 780 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1
model=cap_cmim
w=41u
l=41u
m=2
spiceprefix=X}
N 0 870 0 840 {lab=vcm}
C {devices/lab_pin.sym} 0 840 0 0 {name=l_0_840 sig_type=std_logic lab=vcm}
N 0 930 0 960 {lab=vssa}
C {devices/lab_pin.sym} 0 960 0 0 {name=l_0_960 sig_type=std_logic lab=vssa}
T {vcm decoupling, 5 pF} -120 975 0 0 0.25 0.25 {layer=8}
