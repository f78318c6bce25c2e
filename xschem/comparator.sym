v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdda dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vssa dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=clk dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=out2 dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=bit dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=bitstream dir=out}
L 7 -120 -40 -100 -40 {}
T {vdda} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {vssa} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {vref} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {clk} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {out2} -95 34 0 0 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {bit} 95 -46 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {bitstream} 95 -26 0 1 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.3 0.3 {}
