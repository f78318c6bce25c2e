v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------
* integrator2.sym     Second integrator with two-stage Miller OTA
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdda dir=inout}
T {vdda} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vssa dir=inout}
T {vssa} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vcm dir=in}
T {vcm} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=out1 dir=in}
T {out1} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dac2 dir=in}
T {dac2} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bias dir=inout}
T {bias} -75 -26 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=sum2 dir=inout}
T {sum2} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=sum2_amp dir=in}
T {sum2_amp} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=out2 dir=out}
T {out2} 75 -86 0 1 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.25 0.25 {}
