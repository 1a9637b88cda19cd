v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=xn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vocm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbcp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vbcm}
C {opin.sym} -400 480 0 0 {name=p13 lab=ctl_o}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ctl_i}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -100 20 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 40 0 1 {name=l3 lab=xp}
C {lab_pin.sym} -100 60 0 1 {name=l4 lab=xn}
C {lab_pin.sym} 100 0 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 100 20 0 0 {name=l6 lab=outn}
C {lab_pin.sym} -100 80 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -100 100 0 1 {name=l8 lab=vbcn}
C {lab_pin.sym} -100 120 0 1 {name=l9 lab=vbcp}
C {lab_pin.sym} -100 140 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} -100 160 0 1 {name=l11 lab=ctl_i}
C {cmfb.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 500 20 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 500 40 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 500 60 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 500 80 0 1 {name=l16 lab=vocm}
C {lab_pin.sym} 500 100 0 1 {name=l17 lab=vbcm}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=ctl_o}
C {lab_pin.sym} 500 120 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 500 140 0 1 {name=l20 lab=vbcn}
C {lab_pin.sym} 500 160 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 500 180 0 1 {name=l22 lab=vbcp}
T {core: the OTA and its CMFB. ctl_o (CMFB output) and ctl_i (split-tail gates) are separate ports, joined only in the top level (DR9).} -400 -200 0 0 0.22 0.22 {}
