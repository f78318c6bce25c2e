v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
comparator.sch    StrongARM comparator with falling-edge retiming
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1
lab=vdda}
C {devices/iopin.sym} -400 -260 0 0 {name=p2
lab=vssa}
C {devices/ipin.sym} -400 -220 0 0 {name=p3
lab=vref}
C {devices/ipin.sym} -400 -180 0 0 {name=p4
lab=clk}
C {devices/ipin.sym} -400 -140 0 0 {name=p5
lab=out2}
C {devices/opin.sym} -400 -100 0 0 {name=p6
lab=bit}
C {devices/opin.sym} -400 -60 0 0 {name=p7
lab=bitstream}
T {Clock buffer} -200 -120 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 20 -60 {lab=clock_n}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_20_-60 sig_type=std_logic lab=clock_n}
N 20 30 20 60 {lab=vssa}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=clk}
N 20 0 110 0 {lab=vssa}
C {devices/lab_pin.sym} 110 0 2 0 {name=l_110_0 sig_type=std_logic lab=vssa}
T {first clock inverter} -120 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 -30 340 -60 {lab=vdda}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l_340_-60 sig_type=std_logic lab=vdda}
N 340 30 340 60 {lab=clock_n}
C {devices/lab_pin.sym} 340 60 0 0 {name=l_340_60 sig_type=std_logic lab=clock_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_300_0 sig_type=std_logic lab=clk}
N 340 0 430 0 {lab=vdda}
C {devices/lab_pin.sym} 430 0 2 0 {name=l_430_0 sig_type=std_logic lab=vdda}
T {first clock inverter} 200 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 -30 660 -60 {lab=clock}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l_660_-60 sig_type=std_logic lab=clock}
N 660 30 660 60 {lab=vssa}
C {devices/lab_pin.sym} 660 60 0 0 {name=l_660_60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_620_0 sig_type=std_logic lab=clock_n}
N 660 0 750 0 {lab=vssa}
C {devices/lab_pin.sym} 750 0 2 0 {name=l_750_0 sig_type=std_logic lab=vssa}
T {drives latch tail and resets} 520 75 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -30 980 -60 {lab=vdda}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l_980_-60 sig_type=std_logic lab=vdda}
N 980 30 980 60 {lab=clock}
C {devices/lab_pin.sym} 980 60 0 0 {name=l_980_60 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_940_0 sig_type=std_logic lab=clock_n}
N 980 0 1070 0 {lab=vdda}
C {devices/lab_pin.sym} 1070 0 2 0 {name=l_1070_0 sig_type=std_logic lab=vdda}
T {drives latch tail and resets} 840 75 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1280 0 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 1280 -30 1280 -60 {lab=clock}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l_1280_-60 sig_type=std_logic lab=clock}
N 1280 30 1280 60 {lab=vssa}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l_1280_60 sig_type=std_logic lab=vssa}
T {wire load estimate} 1160 75 0 0 0.25 0.25 {layer=8}
T {StrongARM latch} -200 180 0 0 0.4 0.4 {layer=4}
T {The dummy on out2 returns the gate charge that the input device draws when
the tail falls. Without it the kick on the out2 side, with vref held stiff,
shifts the threshold by about 1.5 mV.} 2460 240 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 270 20 240 {lab=tail}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_20_240 sig_type=std_logic lab=tail}
N 20 330 20 360 {lab=vssa}
C {devices/lab_pin.sym} 20 360 0 0 {name=l_20_360 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_-20_300 sig_type=std_logic lab=clock}
N 20 300 110 300 {lab=vssa}
C {devices/lab_pin.sym} 110 300 2 0 {name=l_110_300 sig_type=std_logic lab=vssa}
T {tail switch} -120 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M6
l=0.4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 270 340 240 {lab=drain_p}
C {devices/lab_pin.sym} 340 240 0 0 {name=l_340_240 sig_type=std_logic lab=drain_p}
N 340 330 340 360 {lab=tail}
C {devices/lab_pin.sym} 340 360 0 0 {name=l_340_360 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 300 0 0 {name=l_300_300 sig_type=std_logic lab=out2}
N 340 300 430 300 {lab=vssa}
C {devices/lab_pin.sym} 430 300 2 0 {name=l_430_300 sig_type=std_logic lab=vssa}
T {input pair, 3.6 mV offset sigma} 200 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=M7
l=0.4u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 270 660 240 {lab=drain_n}
C {devices/lab_pin.sym} 660 240 0 0 {name=l_660_240 sig_type=std_logic lab=drain_n}
N 660 330 660 360 {lab=tail}
C {devices/lab_pin.sym} 660 360 0 0 {name=l_660_360 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l_620_300 sig_type=std_logic lab=vref}
N 660 300 750 300 {lab=vssa}
C {devices/lab_pin.sym} 750 300 2 0 {name=l_750_300 sig_type=std_logic lab=vssa}
T {input pair, 3.6 mV offset sigma} 520 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 270 980 240 {lab=latch_n}
C {devices/lab_pin.sym} 980 240 0 0 {name=l_980_240 sig_type=std_logic lab=latch_n}
N 980 330 980 360 {lab=drain_p}
C {devices/lab_pin.sym} 980 360 0 0 {name=l_980_360 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 940 300 0 0 {name=l_940_300 sig_type=std_logic lab=latch_p}
N 980 300 1070 300 {lab=vssa}
C {devices/lab_pin.sym} 1070 300 2 0 {name=l_1070_300 sig_type=std_logic lab=vssa}
T {latch, regeneration gm} 840 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 270 1300 240 {lab=latch_p}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l_1300_240 sig_type=std_logic lab=latch_p}
N 1300 330 1300 360 {lab=drain_n}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l_1300_360 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l_1260_300 sig_type=std_logic lab=latch_n}
N 1300 300 1390 300 {lab=vssa}
C {devices/lab_pin.sym} 1390 300 2 0 {name=l_1390_300 sig_type=std_logic lab=vssa}
T {latch, regeneration gm} 1160 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 270 1620 240 {lab=vdda}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l_1620_240 sig_type=std_logic lab=vdda}
N 1620 330 1620 360 {lab=latch_n}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l_1620_360 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_1580_300 sig_type=std_logic lab=latch_p}
N 1620 300 1710 300 {lab=vdda}
C {devices/lab_pin.sym} 1710 300 2 0 {name=l_1710_300 sig_type=std_logic lab=vdda}
T {latch, regeneration gm} 1480 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 270 1940 240 {lab=vdda}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l_1940_240 sig_type=std_logic lab=vdda}
N 1940 330 1940 360 {lab=latch_p}
C {devices/lab_pin.sym} 1940 360 0 0 {name=l_1940_360 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l_1900_300 sig_type=std_logic lab=latch_n}
N 1940 300 2030 300 {lab=vdda}
C {devices/lab_pin.sym} 2030 300 2 0 {name=l_2030_300 sig_type=std_logic lab=vdda}
T {latch, regeneration gm} 1800 375 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=M12
l=0.4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2260 270 2260 240 {lab=clock}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l_2260_240 sig_type=std_logic lab=clock}
N 2260 330 2260 360 {lab=clock}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l_2260_360 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l_2220_300 sig_type=std_logic lab=out2}
N 2260 300 2350 300 {lab=vssa}
C {devices/lab_pin.sym} 2350 300 2 0 {name=l_2350_300 sig_type=std_logic lab=vssa}
T {kickback dummy, zero offset by sim} 2120 375 0 0 0.25 0.25 {layer=8}
T {Precharge} -200 480 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 570 20 540 {lab=vdda}
C {devices/lab_pin.sym} 20 540 0 0 {name=l_20_540 sig_type=std_logic lab=vdda}
N 20 630 20 660 {lab=latch_n}
C {devices/lab_pin.sym} 20 660 0 0 {name=l_20_660 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_-20_600 sig_type=std_logic lab=clock}
N 20 600 110 600 {lab=vdda}
C {devices/lab_pin.sym} 110 600 2 0 {name=l_110_600 sig_type=std_logic lab=vdda}
T {precharge, small for clock load} -120 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 570 340 540 {lab=vdda}
C {devices/lab_pin.sym} 340 540 0 0 {name=l_340_540 sig_type=std_logic lab=vdda}
N 340 630 340 660 {lab=latch_p}
C {devices/lab_pin.sym} 340 660 0 0 {name=l_340_660 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 300 600 0 0 {name=l_300_600 sig_type=std_logic lab=clock}
N 340 600 430 600 {lab=vdda}
C {devices/lab_pin.sym} 430 600 2 0 {name=l_430_600 sig_type=std_logic lab=vdda}
T {precharge, small for clock load} 200 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 660 570 660 540 {lab=vdda}
C {devices/lab_pin.sym} 660 540 0 0 {name=l_660_540 sig_type=std_logic lab=vdda}
N 660 630 660 660 {lab=drain_p}
C {devices/lab_pin.sym} 660 660 0 0 {name=l_660_660 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 620 600 0 0 {name=l_620_600 sig_type=std_logic lab=clock}
N 660 600 750 600 {lab=vdda}
C {devices/lab_pin.sym} 750 600 2 0 {name=l_750_600 sig_type=std_logic lab=vdda}
T {precharge clears memory} 520 675 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 570 980 540 {lab=vdda}
C {devices/lab_pin.sym} 980 540 0 0 {name=l_980_540 sig_type=std_logic lab=vdda}
N 980 630 980 660 {lab=drain_n}
C {devices/lab_pin.sym} 980 660 0 0 {name=l_980_660 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 940 600 0 0 {name=l_940_600 sig_type=std_logic lab=clock}
N 980 600 1070 600 {lab=vdda}
C {devices/lab_pin.sym} 1070 600 2 0 {name=l_1070_600 sig_type=std_logic lab=vdda}
T {precharge clears memory} 840 675 0 0 0.25 0.25 {layer=8}
T {Latch buffers} -200 780 0 0 0.4 0.4 {layer=4}
T {The SR latch is driven through inverters, so both latch nodes carry the same
load whatever state is stored. Direct NAND inputs gave several mV of hysteresis.} 1180 840 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 870 20 840 {lab=set}
C {devices/lab_pin.sym} 20 840 0 0 {name=l_20_840 sig_type=std_logic lab=set}
N 20 930 20 960 {lab=vssa}
C {devices/lab_pin.sym} 20 960 0 0 {name=l_20_960 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 900 0 0 {name=l_-20_900 sig_type=std_logic lab=latch_n}
N 20 900 110 900 {lab=vssa}
C {devices/lab_pin.sym} 110 900 2 0 {name=l_110_900 sig_type=std_logic lab=vssa}
T {isolating inverter, minimum} -120 975 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 900 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 870 340 840 {lab=vdda}
C {devices/lab_pin.sym} 340 840 0 0 {name=l_340_840 sig_type=std_logic lab=vdda}
N 340 930 340 960 {lab=set}
C {devices/lab_pin.sym} 340 960 0 0 {name=l_340_960 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 300 900 0 0 {name=l_300_900 sig_type=std_logic lab=latch_n}
N 340 900 430 900 {lab=vdda}
C {devices/lab_pin.sym} 430 900 2 0 {name=l_430_900 sig_type=std_logic lab=vdda}
T {isolating inverter, minimum} 200 975 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 900 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 870 660 840 {lab=reset}
C {devices/lab_pin.sym} 660 840 0 0 {name=l_660_840 sig_type=std_logic lab=reset}
N 660 930 660 960 {lab=vssa}
C {devices/lab_pin.sym} 660 960 0 0 {name=l_660_960 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 900 0 0 {name=l_620_900 sig_type=std_logic lab=latch_p}
N 660 900 750 900 {lab=vssa}
C {devices/lab_pin.sym} 750 900 2 0 {name=l_750_900 sig_type=std_logic lab=vssa}
T {isolating inverter, minimum} 520 975 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 870 980 840 {lab=vdda}
C {devices/lab_pin.sym} 980 840 0 0 {name=l_980_840 sig_type=std_logic lab=vdda}
N 980 930 980 960 {lab=reset}
C {devices/lab_pin.sym} 980 960 0 0 {name=l_980_960 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 940 900 0 0 {name=l_940_900 sig_type=std_logic lab=latch_p}
N 980 900 1070 900 {lab=vdda}
C {devices/lab_pin.sym} 1070 900 2 0 {name=l_1070_900 sig_type=std_logic lab=vdda}
T {isolating inverter, minimum} 840 975 0 0 0.25 0.25 {layer=8}
T {SR latch} -200 1080 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 1170 20 1140 {lab=decision}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l_20_1140 sig_type=std_logic lab=decision}
N 20 1230 20 1260 {lab=vssa}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l_20_1260 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_-20_1200 sig_type=std_logic lab=reset}
N 20 1200 110 1200 {lab=vssa}
C {devices/lab_pin.sym} 110 1200 2 0 {name=l_110_1200 sig_type=std_logic lab=vssa}
T {NOR, minimum} -120 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 1170 340 1140 {lab=decision}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l_340_1140 sig_type=std_logic lab=decision}
N 340 1230 340 1260 {lab=vssa}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l_340_1260 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l_300_1200 sig_type=std_logic lab=decision_n}
N 340 1200 430 1200 {lab=vssa}
C {devices/lab_pin.sym} 430 1200 2 0 {name=l_430_1200 sig_type=std_logic lab=vssa}
T {NOR, minimum} 200 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 660 1170 660 1140 {lab=vdda}
C {devices/lab_pin.sym} 660 1140 0 0 {name=l_660_1140 sig_type=std_logic lab=vdda}
N 660 1230 660 1260 {lab=stack_p}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l_660_1260 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l_620_1200 sig_type=std_logic lab=reset}
N 660 1200 750 1200 {lab=vdda}
C {devices/lab_pin.sym} 750 1200 2 0 {name=l_750_1200 sig_type=std_logic lab=vdda}
T {NOR, series pair} 520 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M24
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 1170 980 1140 {lab=stack_p}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l_980_1140 sig_type=std_logic lab=stack_p}
N 980 1230 980 1260 {lab=decision}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l_980_1260 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l_940_1200 sig_type=std_logic lab=decision_n}
N 980 1200 1070 1200 {lab=vdda}
C {devices/lab_pin.sym} 1070 1200 2 0 {name=l_1070_1200 sig_type=std_logic lab=vdda}
T {NOR, series pair} 840 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 1170 1300 1140 {lab=decision_n}
C {devices/lab_pin.sym} 1300 1140 0 0 {name=l_1300_1140 sig_type=std_logic lab=decision_n}
N 1300 1230 1300 1260 {lab=vssa}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=l_1300_1260 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l_1260_1200 sig_type=std_logic lab=set}
N 1300 1200 1390 1200 {lab=vssa}
C {devices/lab_pin.sym} 1390 1200 2 0 {name=l_1390_1200 sig_type=std_logic lab=vssa}
T {NOR, minimum} 1160 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 1170 1620 1140 {lab=decision_n}
C {devices/lab_pin.sym} 1620 1140 0 0 {name=l_1620_1140 sig_type=std_logic lab=decision_n}
N 1620 1230 1620 1260 {lab=vssa}
C {devices/lab_pin.sym} 1620 1260 0 0 {name=l_1620_1260 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_1580_1200 sig_type=std_logic lab=decision}
N 1620 1200 1710 1200 {lab=vssa}
C {devices/lab_pin.sym} 1710 1200 2 0 {name=l_1710_1200 sig_type=std_logic lab=vssa}
T {NOR, minimum} 1480 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 1170 1940 1140 {lab=vdda}
C {devices/lab_pin.sym} 1940 1140 0 0 {name=l_1940_1140 sig_type=std_logic lab=vdda}
N 1940 1230 1940 1260 {lab=stack_n}
C {devices/lab_pin.sym} 1940 1260 0 0 {name=l_1940_1260 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l_1900_1200 sig_type=std_logic lab=set}
N 1940 1200 2030 1200 {lab=vdda}
C {devices/lab_pin.sym} 2030 1200 2 0 {name=l_2030_1200 sig_type=std_logic lab=vdda}
T {NOR, series pair} 1800 1275 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=M28
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2260 1170 2260 1140 {lab=stack_n}
C {devices/lab_pin.sym} 2260 1140 0 0 {name=l_2260_1140 sig_type=std_logic lab=stack_n}
N 2260 1230 2260 1260 {lab=decision_n}
C {devices/lab_pin.sym} 2260 1260 0 0 {name=l_2260_1260 sig_type=std_logic lab=decision_n}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l_2220_1200 sig_type=std_logic lab=decision}
N 2260 1200 2350 1200 {lab=vdda}
C {devices/lab_pin.sym} 2350 1200 2 0 {name=l_2350_1200 sig_type=std_logic lab=vdda}
T {NOR, series pair} 2120 1275 0 0 0.25 0.25 {layer=8}
T {Master latch, transparent while clk is high} -200 1380 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M29
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 1470 20 1440 {lab=master_in}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l_20_1440 sig_type=std_logic lab=master_in}
N 20 1530 20 1560 {lab=decision}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l_20_1560 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l_-20_1500 sig_type=std_logic lab=clock}
N 20 1500 110 1500 {lab=vssa}
C {devices/lab_pin.sym} 110 1500 2 0 {name=l_110_1500 sig_type=std_logic lab=vssa}
T {master input gate} -120 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1500 0 0 {name=M30
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 1470 340 1440 {lab=decision}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l_340_1440 sig_type=std_logic lab=decision}
N 340 1530 340 1560 {lab=master_in}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l_340_1560 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l_300_1500 sig_type=std_logic lab=clock_n}
N 340 1500 430 1500 {lab=vdda}
C {devices/lab_pin.sym} 430 1500 2 0 {name=l_430_1500 sig_type=std_logic lab=vdda}
T {master input gate} 200 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1500 0 0 {name=M31
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 1470 660 1440 {lab=master_out}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l_660_1440 sig_type=std_logic lab=master_out}
N 660 1530 660 1560 {lab=vssa}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l_660_1560 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l_620_1500 sig_type=std_logic lab=master_in}
N 660 1500 750 1500 {lab=vssa}
C {devices/lab_pin.sym} 750 1500 2 0 {name=l_750_1500 sig_type=std_logic lab=vssa}
T {master inverter} 520 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1500 0 0 {name=M32
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 1470 980 1440 {lab=vdda}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l_980_1440 sig_type=std_logic lab=vdda}
N 980 1530 980 1560 {lab=master_out}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l_980_1560 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l_940_1500 sig_type=std_logic lab=master_in}
N 980 1500 1070 1500 {lab=vdda}
C {devices/lab_pin.sym} 1070 1500 2 0 {name=l_1070_1500 sig_type=std_logic lab=vdda}
T {master inverter} 840 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=M33
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 1470 1300 1440 {lab=master_hold}
C {devices/lab_pin.sym} 1300 1440 0 0 {name=l_1300_1440 sig_type=std_logic lab=master_hold}
N 1300 1530 1300 1560 {lab=vssa}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=l_1300_1560 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l_1260_1500 sig_type=std_logic lab=master_out}
N 1300 1500 1390 1500 {lab=vssa}
C {devices/lab_pin.sym} 1390 1500 2 0 {name=l_1390_1500 sig_type=std_logic lab=vssa}
T {weak keeper} 1160 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M34
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 1470 1620 1440 {lab=vdda}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l_1620_1440 sig_type=std_logic lab=vdda}
N 1620 1530 1620 1560 {lab=master_hold}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l_1620_1560 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_1580_1500 sig_type=std_logic lab=master_out}
N 1620 1500 1710 1500 {lab=vdda}
C {devices/lab_pin.sym} 1710 1500 2 0 {name=l_1710_1500 sig_type=std_logic lab=vdda}
T {weak keeper} 1480 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1500 0 0 {name=M35
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 1470 1940 1440 {lab=master_in}
C {devices/lab_pin.sym} 1940 1440 0 0 {name=l_1940_1440 sig_type=std_logic lab=master_in}
N 1940 1530 1940 1560 {lab=master_hold}
C {devices/lab_pin.sym} 1940 1560 0 0 {name=l_1940_1560 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l_1900_1500 sig_type=std_logic lab=clock_n}
N 1940 1500 2030 1500 {lab=vssa}
C {devices/lab_pin.sym} 2030 1500 2 0 {name=l_2030_1500 sig_type=std_logic lab=vssa}
T {keeper gate, minimum} 1800 1575 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1500 0 0 {name=M36
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2260 1470 2260 1440 {lab=master_hold}
C {devices/lab_pin.sym} 2260 1440 0 0 {name=l_2260_1440 sig_type=std_logic lab=master_hold}
N 2260 1530 2260 1560 {lab=master_in}
C {devices/lab_pin.sym} 2260 1560 0 0 {name=l_2260_1560 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l_2220_1500 sig_type=std_logic lab=clock}
N 2260 1500 2350 1500 {lab=vdda}
C {devices/lab_pin.sym} 2350 1500 2 0 {name=l_2350_1500 sig_type=std_logic lab=vdda}
T {keeper gate, minimum} 2120 1575 0 0 0.25 0.25 {layer=8}
T {Slave latch, transparent while clk is low} -200 1680 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M37
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 1770 20 1740 {lab=slave_in}
C {devices/lab_pin.sym} 20 1740 0 0 {name=l_20_1740 sig_type=std_logic lab=slave_in}
N 20 1830 20 1860 {lab=master_out}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l_20_1860 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l_-20_1800 sig_type=std_logic lab=clock_n}
N 20 1800 110 1800 {lab=vssa}
C {devices/lab_pin.sym} 110 1800 2 0 {name=l_110_1800 sig_type=std_logic lab=vssa}
T {slave input gate} -120 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=M38
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 1770 340 1740 {lab=master_out}
C {devices/lab_pin.sym} 340 1740 0 0 {name=l_340_1740 sig_type=std_logic lab=master_out}
N 340 1830 340 1860 {lab=slave_in}
C {devices/lab_pin.sym} 340 1860 0 0 {name=l_340_1860 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l_300_1800 sig_type=std_logic lab=clock}
N 340 1800 430 1800 {lab=vdda}
C {devices/lab_pin.sym} 430 1800 2 0 {name=l_430_1800 sig_type=std_logic lab=vdda}
T {slave input gate} 200 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=M39
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 1770 660 1740 {lab=slave_out}
C {devices/lab_pin.sym} 660 1740 0 0 {name=l_660_1740 sig_type=std_logic lab=slave_out}
N 660 1830 660 1860 {lab=vssa}
C {devices/lab_pin.sym} 660 1860 0 0 {name=l_660_1860 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l_620_1800 sig_type=std_logic lab=slave_in}
N 660 1800 750 1800 {lab=vssa}
C {devices/lab_pin.sym} 750 1800 2 0 {name=l_750_1800 sig_type=std_logic lab=vssa}
T {slave inverter} 520 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=M40
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 1770 980 1740 {lab=vdda}
C {devices/lab_pin.sym} 980 1740 0 0 {name=l_980_1740 sig_type=std_logic lab=vdda}
N 980 1830 980 1860 {lab=slave_out}
C {devices/lab_pin.sym} 980 1860 0 0 {name=l_980_1860 sig_type=std_logic lab=slave_out}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l_940_1800 sig_type=std_logic lab=slave_in}
N 980 1800 1070 1800 {lab=vdda}
C {devices/lab_pin.sym} 1070 1800 2 0 {name=l_1070_1800 sig_type=std_logic lab=vdda}
T {slave inverter} 840 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=M41
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 1770 1300 1740 {lab=slave_hold}
C {devices/lab_pin.sym} 1300 1740 0 0 {name=l_1300_1740 sig_type=std_logic lab=slave_hold}
N 1300 1830 1300 1860 {lab=vssa}
C {devices/lab_pin.sym} 1300 1860 0 0 {name=l_1300_1860 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l_1260_1800 sig_type=std_logic lab=slave_out}
N 1300 1800 1390 1800 {lab=vssa}
C {devices/lab_pin.sym} 1390 1800 2 0 {name=l_1390_1800 sig_type=std_logic lab=vssa}
T {weak keeper} 1160 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M42
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 1770 1620 1740 {lab=vdda}
C {devices/lab_pin.sym} 1620 1740 0 0 {name=l_1620_1740 sig_type=std_logic lab=vdda}
N 1620 1830 1620 1860 {lab=slave_hold}
C {devices/lab_pin.sym} 1620 1860 0 0 {name=l_1620_1860 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_1580_1800 sig_type=std_logic lab=slave_out}
N 1620 1800 1710 1800 {lab=vdda}
C {devices/lab_pin.sym} 1710 1800 2 0 {name=l_1710_1800 sig_type=std_logic lab=vdda}
T {weak keeper} 1480 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1800 0 0 {name=M43
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 1770 1940 1740 {lab=slave_in}
C {devices/lab_pin.sym} 1940 1740 0 0 {name=l_1940_1740 sig_type=std_logic lab=slave_in}
N 1940 1830 1940 1860 {lab=slave_hold}
C {devices/lab_pin.sym} 1940 1860 0 0 {name=l_1940_1860 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l_1900_1800 sig_type=std_logic lab=clock}
N 1940 1800 2030 1800 {lab=vssa}
C {devices/lab_pin.sym} 2030 1800 2 0 {name=l_2030_1800 sig_type=std_logic lab=vssa}
T {keeper gate, minimum} 1800 1875 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1800 0 0 {name=M44
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2260 1770 2260 1740 {lab=slave_hold}
C {devices/lab_pin.sym} 2260 1740 0 0 {name=l_2260_1740 sig_type=std_logic lab=slave_hold}
N 2260 1830 2260 1860 {lab=slave_in}
C {devices/lab_pin.sym} 2260 1860 0 0 {name=l_2260_1860 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l_2220_1800 sig_type=std_logic lab=clock_n}
N 2260 1800 2350 1800 {lab=vdda}
C {devices/lab_pin.sym} 2350 1800 2 0 {name=l_2350_1800 sig_type=std_logic lab=vdda}
T {keeper gate, minimum} 2120 1875 0 0 0.25 0.25 {layer=8}
T {Output drivers} -200 1980 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M45
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 2070 20 2040 {lab=bit}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l_20_2040 sig_type=std_logic lab=bit}
N 20 2130 20 2160 {lab=vssa}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l_20_2160 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l_-20_2100 sig_type=std_logic lab=slave_in}
N 20 2100 110 2100 {lab=vssa}
C {devices/lab_pin.sym} 110 2100 2 0 {name=l_110_2100 sig_type=std_logic lab=vssa}
T {drives DAC and 20 fF wire} -120 2175 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2100 0 0 {name=M46
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 340 2070 340 2040 {lab=vdda}
C {devices/lab_pin.sym} 340 2040 0 0 {name=l_340_2040 sig_type=std_logic lab=vdda}
N 340 2130 340 2160 {lab=bit}
C {devices/lab_pin.sym} 340 2160 0 0 {name=l_340_2160 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 300 2100 0 0 {name=l_300_2100 sig_type=std_logic lab=slave_in}
N 340 2100 430 2100 {lab=vdda}
C {devices/lab_pin.sym} 430 2100 2 0 {name=l_430_2100 sig_type=std_logic lab=vdda}
T {drives DAC and 20 fF wire} 200 2175 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=M47
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 2070 660 2040 {lab=bitstream}
C {devices/lab_pin.sym} 660 2040 0 0 {name=l_660_2040 sig_type=std_logic lab=bitstream}
N 660 2130 660 2160 {lab=vssa}
C {devices/lab_pin.sym} 660 2160 0 0 {name=l_660_2160 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l_620_2100 sig_type=std_logic lab=slave_in}
N 660 2100 750 2100 {lab=vssa}
C {devices/lab_pin.sym} 750 2100 2 0 {name=l_750_2100 sig_type=std_logic lab=vssa}
T {drives 20 fF external load} 520 2175 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2100 0 0 {name=M48
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 2070 980 2040 {lab=vdda}
C {devices/lab_pin.sym} 980 2040 0 0 {name=l_980_2040 sig_type=std_logic lab=vdda}
N 980 2130 980 2160 {lab=bitstream}
C {devices/lab_pin.sym} 980 2160 0 0 {name=l_980_2160 sig_type=std_logic lab=bitstream}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l_940_2100 sig_type=std_logic lab=slave_in}
N 980 2100 1070 2100 {lab=vdda}
C {devices/lab_pin.sym} 1070 2100 2 0 {name=l_1070_2100 sig_type=std_logic lab=vdda}
T {drives 20 fF external load} 840 2175 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1280 2100 0 0 {name=C2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 1280 2070 1280 2040 {lab=bit}
C {devices/lab_pin.sym} 1280 2040 0 0 {name=l_1280_2040 sig_type=std_logic lab=bit}
N 1280 2130 1280 2160 {lab=vssa}
C {devices/lab_pin.sym} 1280 2160 0 0 {name=l_1280_2160 sig_type=std_logic lab=vssa}
T {wire load estimate} 1160 2175 0 0 0.25 0.25 {layer=8}
