v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 250 -120 250 -120 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 255 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vicm dir=in}
L 4 -140 40 -120 40 {}
T {vicm} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=t0 dir=in}
L 4 -140 60 -120 60 {}
T {t0} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=t1 dir=in}
L 4 -140 80 -120 80 {}
T {t1} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=t2 dir=in}
L 4 -140 100 -120 100 {}
T {t2} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=t3 dir=in}
L 4 -140 120 -120 120 {}
T {t3} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=vbn dir=out}
L 4 -140 140 -120 140 {}
T {vbn} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vbcn dir=out}
L 4 -140 160 -120 160 {}
T {vbcn} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=vbcp dir=out}
L 4 -140 180 -120 180 {}
T {vbcp} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=vbp dir=out}
L 4 -140 200 -120 200 {}
T {vbp} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=vbcm dir=out}
L 4 -140 220 -120 220 {}
T {vbcm} -115 214 0 0 0.2 0.2 {}
