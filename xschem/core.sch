v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=xp}
C {ipin.sym} -200 60 0 0 {name=p4 lab=xn}
C {opin.sym} 200 -60 0 0 {name=p5 lab=outp}
C {opin.sym} 160 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=vocm}
C {ipin.sym} -700 -180 0 0 {name=p8 lab=vbn}
C {ipin.sym} -700 -140 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -700 -100 0 0 {name=p10 lab=vbcp}
C {ipin.sym} -700 -60 0 0 {name=p11 lab=vbp}
C {ipin.sym} -700 -20 0 0 {name=p12 lab=vbcm}
C {opin.sym} 780 0 0 0 {name=p13 lab=ctl_o}
C {ipin.sym} -200 160 0 0 {name=p14 lab=ctl_i}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} -100 100 0 0 {name=l8 lab=vbcn}
C {lab_pin.sym} -100 120 0 0 {name=l9 lab=vbcp}
C {lab_pin.sym} -100 140 0 0 {name=l10 lab=vbp}
C {cmfb.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 500 20 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 500 80 0 0 {name=l16 lab=vocm}
C {lab_pin.sym} 500 100 0 0 {name=l17 lab=vbcm}
C {lab_pin.sym} 500 140 0 0 {name=l20 lab=vbcn}
C {lab_pin.sym} 500 160 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 500 180 0 0 {name=l22 lab=vbcp}
T {core: the OTA and its CMFB. ctl_o (CMFB output) and ctl_i (split-tail gates) are separate ports, joined only in the top level (DR9).} -700 -420 0 0 0.22 0.22 {}
N 100 0 200 0 {lab=outp}
N 200 0 260 0 {lab=outp}
N 260 0 260 40 {lab=outp}
N 260 40 500 40 {lab=outp}
N 200 0 200 -60 {lab=outp}
N 100 20 160 20 {lab=outn}
N 160 20 220 20 {lab=outn}
N 220 20 220 60 {lab=outn}
N 220 60 500 60 {lab=outn}
N 160 20 160 100 {lab=outn}
N -400 40 -340 40 {lab=xp}
N -340 40 -100 40 {lab=xp}
N -340 40 -340 240 {lab=xp}
N -340 240 380 240 {lab=xp}
N 380 240 380 120 {lab=xp}
N 380 120 500 120 {lab=xp}
N -200 60 -100 60 {lab=xn}
N -200 160 -100 160 {lab=ctl_i}
N 700 0 780 0 {lab=ctl_o}
