v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------
* integrator2.sch     Second integrator with two-stage Miller OTA
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator2.sch   Second integrator with two-stage Miller OTA
------------------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -120 -520 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -120 -480 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -120 -440 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -120 -400 0 0 {name=p4 lab=out1}
C {devices/ipin.sym} -120 -360 0 0 {name=p5 lab=dac2}
C {devices/iopin.sym} -120 -320 0 0 {name=p6 lab=bias}
C {devices/iopin.sym} -120 -280 0 0 {name=p7 lab=sum2}
C {devices/ipin.sym} -120 -240 0 0 {name=p8 lab=sum2_amp}
C {devices/opin.sym} -120 -200 0 0 {name=p9 lab=out2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MB
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {bias diode, 10 uA sink, low Vov} 140 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MT
l=2u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 480 -270 2 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l8 sig_type=std_logic lab=vdda}
T {tail 20 uA, 2x MB} 400 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MO
l=2u
w=192u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l10 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 740 -270 2 0 {name=l11 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 740 -300 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {60 uA load, 6x MB, out2 up to 0.9 V} 660 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M1
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l15 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 220 -40 2 0 {name=l16 sig_type=std_logic lab=tail}
T {input pair, weak inversion for headroom} 140 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -40 0 0 {name=M2
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 -70 2 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l18 sig_type=std_logic lab=sum2_amp}
C {devices/lab_pin.sym} 480 -10 2 0 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 -40 2 0 {name=l20 sig_type=std_logic lab=tail}
T {input pair, bulk at tail} 400 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 190 2 0 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 440 220 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 250 2 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 220 2 0 {name=l24 sig_type=std_logic lab=vssa}
T {mirror load, long for gain} 400 270 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 190 2 0 {name=l25 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 250 2 0 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 220 2 0 {name=l28 sig_type=std_logic lab=vssa}
T {mirror load, matches M3} 140 270 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=M5
l=1u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 190 2 0 {name=l29 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 700 220 0 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 740 250 2 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 220 2 0 {name=l32 sig_type=std_logic lab=vssa}
T {6x M4 at 6x current, no systematic offset} 660 270 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 960 -40 0 0 {name=RZ
w=1e-6
l=7e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 -70 0 0 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 960 -10 0 0 {name=l34 sig_type=std_logic lab=miller}
T {1.8 kOhm, zero near 1/gm of M5} 900 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=CC
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 0 {name=l35 sig_type=std_logic lab=miller}
C {devices/lab_pin.sym} 960 250 0 0 {name=l36 sig_type=std_logic lab=out2}
T {0.5 pF, loop UGF near 20 MHz} 900 270 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1240 -300 0 0 {name=R2A
w=0.5e-6
l=98.2e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l37 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l38 sig_type=std_logic lab=r2_mid}
T {R2 unit 1 of 2, 50 kOhm} 1180 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1240 -40 0 0 {name=R2B
w=0.5e-6
l=98.2e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l39 sig_type=std_logic lab=r2_mid}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=l40 sig_type=std_logic lab=sum2}
T {R2 unit 2 of 2, tau2 = 2 Ts} 1180 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R2GA
w=0.5e-6
l=98.2e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l41 sig_type=std_logic lab=sum2}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l42 sig_type=std_logic lab=r2g_upper}
T {R2g unit 1 of 3} 1440 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1500 -40 0 0 {name=R2GB
w=0.5e-6
l=98.2e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l43 sig_type=std_logic lab=r2g_upper}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l44 sig_type=std_logic lab=r2g_lower}
T {R2g unit 2 of 3} 1440 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=R2GC
w=0.5e-6
l=98.2e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l45 sig_type=std_logic lab=r2g_lower}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l46 sig_type=std_logic lab=vssa}
T {R2g 150 kOhm, out1 centred at 0.5 V} 1440 270 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1760 -300 0 0 {name=C2
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -330 0 0 {name=l47 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1760 -270 0 0 {name=l48 sig_type=std_logic lab=sum2}
T {C2 2.5 pF, out2 within 0.38 to 0.82 V} 1700 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1760 -40 0 0 {name=CFF
model=cap_cmim
w=48.25e-6
l=48.25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -70 0 0 {name=l49 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1760 -10 0 0 {name=l50 sig_type=std_logic lab=sum2}
T {feed-forward 3.5 pF, Cff R2 = 2.8 Ts for a1 (loop sweep, model)} 1700 10 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1760 220 0 0 {name=CD
model=cap_cmim
w=13.24e-6
l=13.24e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l51 sig_type=std_logic lab=direct}
C {sg13g2_pr/rppd.sym} 2100 220 0 0 {name=RD
w=0.5e-6
l=37.1e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l81 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l82 sig_type=std_logic lab=direct}
T {19 kOhm, slows Cd's edge to 5 ns so OTA2 can follow} 2040 270 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l52 sig_type=std_logic lab=sum2}
T {0.265 pF, a0 = 1.7 a2 at tau1 = 8 Ts (loop sweep, model)} 1700 270 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 2020 -300 0 0 {name=CWS
m=1
value=20f}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l53 sig_type=std_logic lab=sum2}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l54 sig_type=std_logic lab=vssa}
T {estimated wire load} 1960 -250 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 2020 -40 0 0 {name=CWO
m=1
value=30f}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l55 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l56 sig_type=std_logic lab=vssa}
T {estimated wire load} 1960 10 0 0 0.2 0.2 {layer=4}
T {Wire loads CWS and CWO are estimates, not devices.} 1900 200 0 0 0.3 0.3 {}
