v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 400 120 400 {}
L 4 -120 -20 -120 400 {}
L 4 120 -20 120 400 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 100 -50 0 0 0.25 0.25 {}
L 4 -40 -40 -40 -20 {}
T {vdda} -50 -15 0 0 0.2 0.2 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vdda dir=inout}
L 4 40 400 40 420 {}
T {vssa} 30 385 0 0 0.2 0.2 {}
B 5 37.5 417.5 42.5 422.5 {name=vssa dir=inout}
L 4 -140 0 -120 0 {}
T {rail} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=rail dir=in}
L 4 -140 20 -120 20 {}
T {vref} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vref dir=in}
L 4 -140 40 -120 40 {}
T {vcm} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=in}
L 4 -140 60 -120 60 {}
T {dac1} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=dac1 dir=in}
L 4 -140 80 -120 80 {}
T {bias} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=bias dir=inout}
L 4 -140 100 -120 100 {}
T {trim_gain6} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=trim_gain6 dir=in}
L 4 -140 120 -120 120 {}
T {trim_gain5} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trim_gain5 dir=in}
L 4 -140 140 -120 140 {}
T {trim_gain4} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=trim_gain4 dir=in}
L 4 -140 160 -120 160 {}
T {trim_gain3} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=trim_gain3 dir=in}
L 4 -140 180 -120 180 {}
T {trim_gain2} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=trim_gain2 dir=in}
L 4 -140 200 -120 200 {}
T {trim_gain1} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=trim_gain1 dir=in}
L 4 -140 220 -120 220 {}
T {trim_gain0} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=trim_gain0 dir=in}
L 4 -140 240 -120 240 {}
T {trim_offset6} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=trim_offset6 dir=in}
L 4 -140 260 -120 260 {}
T {trim_offset5} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=trim_offset5 dir=in}
L 4 -140 280 -120 280 {}
T {trim_offset4} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=trim_offset4 dir=in}
L 4 -140 300 -120 300 {}
T {trim_offset3} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=trim_offset3 dir=in}
L 4 -140 320 -120 320 {}
T {trim_offset2} -115 314 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=trim_offset2 dir=in}
L 4 -140 340 -120 340 {}
T {trim_offset1} -115 334 0 0 0.2 0.2 {}
B 5 -142.5 337.5 -137.5 342.5 {name=trim_offset1 dir=in}
L 4 -140 360 -120 360 {}
T {trim_offset0} -115 354 0 0 0.2 0.2 {}
B 5 -142.5 357.5 -137.5 362.5 {name=trim_offset0 dir=in}
L 4 120 0 140 0 {}
T {sum1} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=sum1 dir=inout}
L 4 120 40 140 40 {}
T {sum1_amp} 115 34 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=sum1_amp dir=in}
L 4 120 80 140 80 {}
T {out1} 115 74 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=out1 dir=out}
