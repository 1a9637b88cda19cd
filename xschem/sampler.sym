v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 360 -120 360 -120 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 365 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=inp dir=in}
L 4 -140 40 -120 40 {}
T {inp} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=inn dir=in}
L 4 -140 60 -120 60 {}
T {inn} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=xp dir=inout}
L 4 -140 80 -120 80 {}
T {xp} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=xn dir=inout}
L 4 -140 100 -120 100 {}
T {xn} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=outp dir=inout}
L 4 -140 120 -120 120 {}
T {outp} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=outn dir=inout}
L 4 -140 140 -120 140 {}
T {outn} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=xrefp dir=in}
L 4 -140 160 -120 160 {}
T {xrefp} -115 154 0 0 0.2 0.2 {}
B 5 142.5 157.5 137.5 162.5 {name=xrefn dir=in}
L 4 140 160 120 160 {}
T {xrefn} 85 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=s_in dir=in}
L 4 -140 180 -120 180 {}
T {s_in} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=s_in_b dir=in}
L 4 -140 200 -120 200 {}
T {s_in_b} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=s_bp dir=in}
L 4 -140 220 -120 220 {}
T {s_bp} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=s_bp_b dir=in}
L 4 -140 240 -120 240 {}
T {s_bp_b} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=s_fl dir=in}
L 4 -140 260 -120 260 {}
T {s_fl} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=s_fl_b dir=in}
L 4 -140 280 -120 280 {}
T {s_fl_b} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=s_rst dir=in}
L 4 -140 300 -120 300 {}
T {s_rst} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=s_rst_b dir=in}
L 4 -140 320 -120 320 {}
T {s_rst_b} -115 314 0 0 0.2 0.2 {}
