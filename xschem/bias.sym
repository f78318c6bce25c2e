v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vdda dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vssa dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=vref dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=ibias dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=vcm dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=bias_int1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=bias_int2 dir=out}
L 7 -120 -30 -100 -30 {}
T {vdda} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
T {vssa} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
T {vref} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
T {ibias} -95 24 0 0 0.2 0.2 {}
L 7 100 -30 120 -30 {}
T {vcm} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
T {bias_int1} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
T {bias_int2} 95 4 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.3 0.3 {}
