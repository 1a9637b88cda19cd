v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 220 -80 220 -80 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 225 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=in}
L 4 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=in}
L 4 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vocm dir=in}
L 4 -100 80 -80 80 {}
T {vocm} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbcm dir=in}
L 4 -100 100 -80 100 {}
T {vbcm} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ctl_o dir=out}
L 4 100 0 80 0 {}
T {ctl_o} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=xp dir=in}
L 4 -100 120 -80 120 {}
T {xp} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbcn dir=in}
L 4 -100 140 -80 140 {}
T {vbcn} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vbp dir=in}
L 4 -100 160 -80 160 {}
T {vbp} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vbcp dir=in}
L 4 -100 180 -80 180 {}
T {vbcp} -75 174 0 0 0.15 0.15 {}
