v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------
* feedback_dac.sym    Two-output NRZ feedback DAC switched from vref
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
B 4 -80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdda dir=inout}
T {vdda} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vssa dir=inout}
T {vssa} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
T {vref} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bit dir=in}
T {bit} -75 -26 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=dac1 dir=out}
T {dac1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=dac2 dir=out}
T {dac2} 75 -66 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
