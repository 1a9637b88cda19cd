v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 60 0 0 {name=p3 lab=vicm}
C {ipin.sym} -600 90 0 0 {name=p4 lab=t0}
C {ipin.sym} -600 120 0 0 {name=p5 lab=t1}
C {ipin.sym} -600 150 0 0 {name=p6 lab=t2}
C {ipin.sym} -600 180 0 0 {name=p7 lab=t3}
C {opin.sym} -600 210 0 0 {name=p8 lab=vbn}
C {opin.sym} -600 240 0 0 {name=p9 lab=vbcn}
C {opin.sym} -600 270 0 0 {name=p10 lab=vbcp}
C {opin.sym} -600 300 0 0 {name=p11 lab=vbp}
C {opin.sym} -600 330 0 0 {name=p12 lab=vbcm}
T {bias: constant-gm beta multiplier of railtrim-sampler, with a trimmed rppd resistor, start-up, and the core's bias legs} -600 -1100 0 0 0.22 0.22 {}
T {I = U_T ln(K) / R, K = 8 (M2 : M1), both NMOS in weak inversion with bulks on vss, so n cancels (DR6).} -600 -1076 0 0 0.17 0.17 {}
T {R = RFIX + four binary segments of 8, 4, 2, 1 units. t3..t0 (t3 = MSB, static CMOS, 1 = vdd) open the NMOS shunts:} -600 -1052 0 0 0.17 0.17 {}
T {code 0..15 raises R from 0.77 to 1.45 of its nominal value, so I falls with code (2.61 to 1.37 uA at tt).} -600 -1028 0 0 0.17 0.17 {}
T {NOMINAL CODE = 5 (t3..t0 = 0101): the code nearest 2 uA at tt (2.00 uA; tt, signoff sim bias_code, 2026-12-25).} -600 -1004 0 0 0.17 0.17 {}
T {R at code 5 is 30.7 kOhm, not the 26.9 kOhm of U_T ln(8) / 2 uA: M1 at IC about 0.07 keeps a moderate-inversion} -600 -980 0 0 0.17 0.17 {}
T {term of about 0.27 U_T in I R. The trim range is centred on the simulated value.} -600 -956 0 0 0.17 0.17 {}
T {CURRENT READING (every bench, no device probe): the multiplier's current I flows through RFIX, between the nets rtop} -600 -932 0 0 0.17 0.17 {}
T {and rfix. A bench copies RFIX (rppd w=2u l=44u b=3, mm_ok=0), drives it with v(X.rtop) - v(X.rfix) (X: the path} -600 -908 0 0 0.17 0.17 {}
T {of this instance: xdut, or xdut.xmacro.xbias in the top level) and reads its current: that is I (benches/bias_code.sp).} -600 -884 0 0 0.17 0.17 {}
T {START-UP: su is high while vnr is low (multiplier off): MNST1 and MNST2 pull pg and vbcp low and the PMOS mirrors} -600 -860 0 0 0.17 0.17 {}
T {conduct. Once leg F runs, MNSU pulls su to a few mV and the start-up devices are off (pA at tt).} -600 -836 0 0 0.17 0.17 {}
T {LEGS: copies of the reference devices the core needs (unit current u = 0.53125 uA), each fed} -600 -812 0 0 0.17 0.17 {}
T {from a PMOS mirror of MP3: strong inversion (gm/ID 10.4), 8 um long, large area (DR12). Leg D sinks its} -600 -788 0 0 0.17 0.17 {}
T {current through MNRD, a copy of the NMOS reference MNR (gm/ID 10.3, 20 um long) fed by leg F. vbp: the replica half-circuit.} -600 -764 0 0 0.17 0.17 {}
T {Supply current at tt: multiplier 4.0 uA, legs A..F 4.5 uA, start-up 0.07 uA.} -600 -740 0 0 0.17 0.17 {}
T {Figures in these notes: tt (27 C, 1.2 V, code 5) unless named; from signoff sim bias_code and startup and from} -600 -716 0 0 0.17 0.17 {}
T {operating points of build/xschem/bias.spice in ngspice, all 2026-12-25; the runs are listed in the bias hand-back report.} -600 -692 0 0 0.17 0.17 {}
T {Beta multiplier: weak-inversion NMOS pair, PMOS mirror in strong inversion, low-voltage cascodes} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP4 l=8u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {MP4: side-1 PMOS mirror, and the unit of every PMOS mirror that feeds a leg (DR12): gm/ID 10.4,} 90 -30 0 0 0.15 0.15 {}
T {L = 8 um, 102 um2 (sigma(V_T) 0.2 mV); 3.2 um fingers; V_SD fixed by MP4C (same as MP3)} 90 -16 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP4C l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l5 lab=p1}
C {lab_pin.sym} 20 180 2 0 {name=l6 lab=ng}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=vbcp}
C {lab_pin.sym} 20 150 2 0 {name=l8 lab=vdd}
T {MP4C: side-1 PMOS cascode, weak inversion (gm/ID 23): V_SD(MP4) = V_SD(MP3) whatever vdd} 90 120 0 0 0.15 0.15 {}
T {and V(ng); gate on the core's vbcp (leg D), so V_SD(MP4) = V_SG(MD) - V_SG(MP4C)} 90 134 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l9 lab=ng}
C {lab_pin.sym} 20 330 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 20 300 2 0 {name=l12 lab=vss}
T {M1: unit NMOS, diode: W/L = 40 puts 2 uA at gm/ID 30 (IC about 0.07, weak inversion)} 90 270 0 0 0.15 0.15 {}
T {so that I R = U_T ln(8); 160 um2 (sigma(V_T) 0.3 mV = 0.5% of I); bulk on vss; 5 um fingers} 90 284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=8u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l14 lab=p2}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 820 0 2 0 {name=l16 lab=vdd}
T {MP3: side-2 PMOS mirror: as MP4 (1 : 1)} 890 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MP3C l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 2 0 {name=l17 lab=p2}
C {lab_pin.sym} 820 180 2 0 {name=l18 lab=pg}
C {lab_pin.sym} 780 150 0 0 {name=l19 lab=vbcp}
C {lab_pin.sym} 820 150 2 0 {name=l20 lab=vdd}
T {MP3C: side-2 PMOS cascode, as MP4C; the mirror's diode closes around it (pg on its drain):} 890 120 0 0 0.15 0.15 {}
T {a low-voltage cascode, MP3 works at the same V_SD as MP4 and every leg mirror} 890 134 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M2C l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 2 0 {name=l21 lab=pg}
C {lab_pin.sym} 820 330 2 0 {name=l22 lab=m2d}
C {lab_pin.sym} 780 300 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} 820 300 2 0 {name=l24 lab=vss}
T {M2C: side-2 NMOS cascode, weak inversion: holds M2's drain at V(vcn) - V_GS(M2C) = V(vbcm)} 890 270 0 0 0.15 0.15 {}
T {(MNCN has its density), so V_DS(M2) = V(vbcm) - I R, 0.23 V at tt, whatever vdd} 890 284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M2 l=2u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 2 0 {name=l25 lab=m2d}
C {lab_pin.sym} 820 480 2 0 {name=l26 lab=rtop}
C {lab_pin.sym} 780 450 0 0 {name=l27 lab=ng}
C {lab_pin.sym} 820 450 2 0 {name=l28 lab=vss}
T {M2: K = 8: eight times M1 in the same 5 um fingers (w and ng, not m); bulk on vss and source} 890 420 0 0 0.15 0.15 {}
T {on R, so the body term cancels n: I = U_T ln(8) / R; gm/ID 32} 890 434 0 0 0.15 0.15 {}
T {R = RFIX + binary segments of unit rppd (w = 2 um, l = 10.4u, 1.38 kOhm at tt); t = 1 opens a shunt} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RFIX w=2u l=44u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 970 2 0 {name=l29 lab=rtop}
C {lab_pin.sym} 0 1030 2 0 {name=l30 lab=rfix}
T {RFIX: fixed part, 23.8 kOhm at 27 C (0.77 of R at code 5); l tuned so that code 5 gives 2.00 uA at tt;} 90 970 0 0 0.15 0.15 {}
T {2 um wide against width spread; its voltage is the current reading (see the notes)} 90 984 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RS3_1 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 2 0 {name=l31 lab=rfix}
C {lab_pin.sym} 0 1230 2 0 {name=l32 lab=s3_1}
T {RS3_1: segment 3: 8 unit(s) in series; one step of code = one unit = 4.5% of R} 90 1170 0 0 0.15 0.15 {}
T {at code 5; identical units keep the steps equal, so the code sweep is monotonic} 90 1184 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 160 1200 0 0 {name=RS3_2 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1170 2 0 {name=l33 lab=s3_1}
C {lab_pin.sym} 160 1230 2 0 {name=l34 lab=s3_2}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RS3_3 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 2 0 {name=l35 lab=s3_2}
C {lab_pin.sym} 320 1230 2 0 {name=l36 lab=s3_3}
C {sg13g2_pr/rppd.sym} 480 1200 0 0 {name=RS3_4 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1170 2 0 {name=l37 lab=s3_3}
C {lab_pin.sym} 480 1230 2 0 {name=l38 lab=s3_4}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=RS3_5 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 2 0 {name=l39 lab=s3_4}
C {lab_pin.sym} 640 1230 2 0 {name=l40 lab=s3_5}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RS3_6 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 2 0 {name=l41 lab=s3_5}
C {lab_pin.sym} 800 1230 2 0 {name=l42 lab=s3_6}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RS3_7 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 2 0 {name=l43 lab=s3_6}
C {lab_pin.sym} 960 1230 2 0 {name=l44 lab=s3_7}
C {sg13g2_pr/rppd.sym} 1120 1200 0 0 {name=RS3_8 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1170 2 0 {name=l45 lab=s3_7}
C {lab_pin.sym} 1120 1230 2 0 {name=l46 lab=r3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MSW3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 2 0 {name=l47 lab=rfix}
C {lab_pin.sym} 1520 1230 2 0 {name=l48 lab=r3}
C {lab_pin.sym} 1480 1200 0 0 {name=l49 lab=t3b}
C {lab_pin.sym} 1520 1200 2 0 {name=l50 lab=vss}
T {MSW3: shunt at the grounded end (V_GS = vdd, source within 20 mV of vss); minimum L has the} 1590 1170 0 0 0.15 0.15 {}
T {highest V_th here, so the least leakage when off; 80 um: the four R_on add up to 0.15% of R} 1590 1184 0 0 0.15 0.15 {}
T {at code 0 and 1.08 V, and move by 0.04% of R from 1.08 to 1.32 V (tt; run in report)} 1590 1198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 2 0 {name=l51 lab=t3b}
C {lab_pin.sym} 2420 1230 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l53 lab=t3}
C {lab_pin.sym} 2420 1200 2 0 {name=l54 lab=vss}
T {MNI3: inverter t3 -> t3b, minimum size: static, drives a gate only} 2490 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1200 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1170 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2920 1230 2 0 {name=l56 lab=t3b}
C {lab_pin.sym} 2880 1200 0 0 {name=l57 lab=t3}
C {lab_pin.sym} 2920 1200 2 0 {name=l58 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RS2_1 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 2 0 {name=l59 lab=r3}
C {lab_pin.sym} 0 1430 2 0 {name=l60 lab=s2_1}
T {RS2_1: segment 2: 4 unit(s)} 90 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 160 1400 0 0 {name=RS2_2 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1370 2 0 {name=l61 lab=s2_1}
C {lab_pin.sym} 160 1430 2 0 {name=l62 lab=s2_2}
C {sg13g2_pr/rppd.sym} 320 1400 0 0 {name=RS2_3 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1370 2 0 {name=l63 lab=s2_2}
C {lab_pin.sym} 320 1430 2 0 {name=l64 lab=s2_3}
C {sg13g2_pr/rppd.sym} 480 1400 0 0 {name=RS2_4 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1370 2 0 {name=l65 lab=s2_3}
C {lab_pin.sym} 480 1430 2 0 {name=l66 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MSW2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 2 0 {name=l67 lab=r3}
C {lab_pin.sym} 1520 1430 2 0 {name=l68 lab=r2}
C {lab_pin.sym} 1480 1400 0 0 {name=l69 lab=t2b}
C {lab_pin.sym} 1520 1400 2 0 {name=l70 lab=vss}
T {MSW2: as MSW3} 1590 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 2 0 {name=l71 lab=t2b}
C {lab_pin.sym} 2420 1430 2 0 {name=l72 lab=vss}
C {lab_pin.sym} 2380 1400 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 2420 1400 2 0 {name=l74 lab=vss}
T {MNI2: inverter t2 -> t2b, minimum size: static, drives a gate only} 2490 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1400 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1370 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2920 1430 2 0 {name=l76 lab=t2b}
C {lab_pin.sym} 2880 1400 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 2920 1400 2 0 {name=l78 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RS1_1 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 2 0 {name=l79 lab=r2}
C {lab_pin.sym} 0 1630 2 0 {name=l80 lab=s1_1}
T {RS1_1: segment 1: 2 unit(s)} 90 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 160 1600 0 0 {name=RS1_2 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1570 2 0 {name=l81 lab=s1_1}
C {lab_pin.sym} 160 1630 2 0 {name=l82 lab=r1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MSW1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 2 0 {name=l83 lab=r2}
C {lab_pin.sym} 1520 1630 2 0 {name=l84 lab=r1}
C {lab_pin.sym} 1480 1600 0 0 {name=l85 lab=t1b}
C {lab_pin.sym} 1520 1600 2 0 {name=l86 lab=vss}
T {MSW1: as MSW3} 1590 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 2 0 {name=l87 lab=t1b}
C {lab_pin.sym} 2420 1630 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 2380 1600 0 0 {name=l89 lab=t1}
C {lab_pin.sym} 2420 1600 2 0 {name=l90 lab=vss}
T {MNI1: inverter t1 -> t1b, minimum size: static, drives a gate only} 2490 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1600 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1570 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2920 1630 2 0 {name=l92 lab=t1b}
C {lab_pin.sym} 2880 1600 0 0 {name=l93 lab=t1}
C {lab_pin.sym} 2920 1600 2 0 {name=l94 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RS0_1 w=2u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 2 0 {name=l95 lab=r1}
C {lab_pin.sym} 0 1830 2 0 {name=l96 lab=vss}
T {RS0_1: segment 0: 1 unit(s)} 90 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MSW0 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 2 0 {name=l97 lab=r1}
C {lab_pin.sym} 1520 1830 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l99 lab=t0b}
C {lab_pin.sym} 1520 1800 2 0 {name=l100 lab=vss}
T {MSW0: as MSW3} 1590 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 2 0 {name=l101 lab=t0b}
C {lab_pin.sym} 2420 1830 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 2380 1800 0 0 {name=l103 lab=t0}
C {lab_pin.sym} 2420 1800 2 0 {name=l104 lab=vss}
T {MNI0: inverter t0 -> t0b, minimum size: static, drives a gate only} 2490 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1800 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1770 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2920 1830 2 0 {name=l106 lab=t0b}
C {lab_pin.sym} 2880 1800 0 0 {name=l107 lab=t0}
C {lab_pin.sym} 2920 1800 2 0 {name=l108 lab=vdd}
T {Start-up: injects only while the multiplier is off (vnr low)} 4200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPSU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 4220 30 2 0 {name=l110 lab=su1}
C {lab_pin.sym} 4180 0 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 4220 0 2 0 {name=l112 lab=vdd}
T {MPSU1: eight in series (W/L = 0.15/80): the pull-up of su, 72 nA at tt,} 4290 -30 0 0 0.15 0.15 {}
T {the start-up's only static current (budget 0.5 uA)} 4290 -16 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 150 0 0 {name=MPSU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 120 2 0 {name=l113 lab=su1}
C {lab_pin.sym} 4220 180 2 0 {name=l114 lab=su2}
C {lab_pin.sym} 4180 150 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 4220 150 2 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=MPSU3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 270 2 0 {name=l117 lab=su2}
C {lab_pin.sym} 4220 330 2 0 {name=l118 lab=su3}
C {lab_pin.sym} 4180 300 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 4220 300 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 450 0 0 {name=MPSU4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 420 2 0 {name=l121 lab=su3}
C {lab_pin.sym} 4220 480 2 0 {name=l122 lab=su4}
C {lab_pin.sym} 4180 450 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 4220 450 2 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MPSU5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 570 2 0 {name=l125 lab=su4}
C {lab_pin.sym} 4220 630 2 0 {name=l126 lab=su5}
C {lab_pin.sym} 4180 600 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4220 600 2 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 750 0 0 {name=MPSU6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 720 2 0 {name=l129 lab=su5}
C {lab_pin.sym} 4220 780 2 0 {name=l130 lab=su6}
C {lab_pin.sym} 4180 750 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 4220 750 2 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MPSU7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 870 2 0 {name=l133 lab=su6}
C {lab_pin.sym} 4220 930 2 0 {name=l134 lab=su7}
C {lab_pin.sym} 4180 900 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 4220 900 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1050 0 0 {name=MPSU8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1020 2 0 {name=l137 lab=su7}
C {lab_pin.sym} 4220 1080 2 0 {name=l138 lab=su}
C {lab_pin.sym} 4180 1050 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 4220 1050 2 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 0 0 0 {name=MNSU l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 2 0 {name=l141 lab=su}
C {lab_pin.sym} 5120 30 2 0 {name=l142 lab=vss}
C {lab_pin.sym} 5080 0 0 0 {name=l143 lab=vnr}
C {lab_pin.sym} 5120 0 2 0 {name=l144 lab=vss}
T {MNSU: sense: a copy of MNR (gate vnr, 0.36 V when running at every corner, 0 V when off): it could} 5190 -30 0 0 0.15 0.15 {}
T {sink u = 0.53 uA, seven times the pull-up, and leaks pA when off. Not on ng: V(ng) is only} 5190 -16 0 0 0.15 0.15 {}
T {75 mV at ff_hot, where a sense on ng leaked more than the pull-up and the start-up never fired} 5190 -2 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 200 0 0 {name=MNST1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 170 2 0 {name=l145 lab=pg}
C {lab_pin.sym} 5120 230 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 5080 200 0 0 {name=l147 lab=su}
C {lab_pin.sym} 5120 200 2 0 {name=l148 lab=vss}
T {MNST1: start-up device: pulls pg low while su is high; short L for the highest V_th, so} 5190 170 0 0 0.15 0.15 {}
T {with su at 12 mV it leaks 5 pA (tt), 0.5 nA (ff_hot): below 0.2% of I} 5190 184 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 400 0 0 {name=MNST2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 370 2 0 {name=l149 lab=vbcp}
C {lab_pin.sym} 5120 430 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 5080 400 0 0 {name=l151 lab=su}
C {lab_pin.sym} 5120 400 2 0 {name=l152 lab=vss}
T {MNST2: as MNST1, pulls the PMOS cascode gate vbcp low, so MP3C and MP4C conduct from the start} 5190 370 0 0 0.15 0.15 {}
T {Output legs: the core's reference devices (unit u = 0.53125 uA), fed from mirrors of I} 0 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MPLA l=8u w=13.64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} 20 2330 2 0 {name=l154 lab=pla}
C {lab_pin.sym} -20 2300 0 0 {name=l155 lab=pg}
C {lab_pin.sym} 20 2300 2 0 {name=l156 lab=vdd}
T {MPLA: leg A, 4u = 2.125 uA = I x 13.64/12.8 into vbn; same L and} 90 2270 0 0 0.15 0.15 {}
T {near MP3's finger width; fingers of 3.41 um, not 3.40: in this kit 3.4 um fingers carry 0.4% less per um than MP3's 3.2 um} 90 2284 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2450 0 0 {name=MPLAC l=1u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2420 2 0 {name=l157 lab=pla}
C {lab_pin.sym} 20 2480 2 0 {name=l158 lab=vbn}
C {lab_pin.sym} -20 2450 0 0 {name=l159 lab=vbcp}
C {lab_pin.sym} 20 2450 2 0 {name=l160 lab=vdd}
T {MPLAC: cascode at MP3C's current density: its mirror works at MP3's V_SD} 90 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MA1 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 2 0 {name=l161 lab=vbn}
C {lab_pin.sym} 20 2630 2 0 {name=l162 lab=sa}
C {lab_pin.sym} -20 2600 0 0 {name=l163 lab=vicm}
C {lab_pin.sym} 20 2600 2 0 {name=l164 lab=vss}
T {MA1: copy of one finger of the OTA input pair (at its current per finger), gate at vicm: sa sits at the tail's V_S (the core's reference)} 90 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=MA2 l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2720 2 0 {name=l165 lab=sa}
C {lab_pin.sym} 20 2780 2 0 {name=l166 lab=vss}
C {lab_pin.sym} -20 2750 0 0 {name=l167 lab=vbn}
C {lab_pin.sym} 20 2750 2 0 {name=l168 lab=vss}
T {MA2: ten fingers of the OTA main tail (1 x 8 um since issue 6 session 3, was 1 x 4: follows M9), carries legs A + B (the core's reference)} 90 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2300 0 0 {name=MPLB l=8u w=3.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 2 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1020 2330 2 0 {name=l170 lab=plb}
C {lab_pin.sym} 980 2300 0 0 {name=l171 lab=pg}
C {lab_pin.sym} 1020 2300 2 0 {name=l172 lab=vdd}
T {MPLB: leg B, u = I x 3.41/12.8 into vbcn} 1090 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2450 0 0 {name=MPLBC l=1u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 2 0 {name=l173 lab=plb}
C {lab_pin.sym} 1020 2480 2 0 {name=l174 lab=vbcn}
C {lab_pin.sym} 980 2450 0 0 {name=l175 lab=vbcp}
C {lab_pin.sym} 1020 2450 2 0 {name=l176 lab=vdd}
T {MPLBC: cascode at MP3C's current density: its mirror works at MP3's V_SD} 1090 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MB l=10u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 2 0 {name=l177 lab=vbcn}
C {lab_pin.sym} 1020 2630 2 0 {name=l178 lab=sa}
C {lab_pin.sym} 980 2600 0 0 {name=l179 lab=vbcn}
C {lab_pin.sym} 1020 2600 2 0 {name=l180 lab=vss}
T {MB: offset diode on sa: vbcn follows the tail's V_S (DR3); 0.58 um: the width that centres the core's headroom at tt} 1090 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2300 0 0 {name=MPLE l=8u w=3.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2020 2330 2 0 {name=l182 lab=ple}
C {lab_pin.sym} 1980 2300 0 0 {name=l183 lab=pg}
C {lab_pin.sym} 2020 2300 2 0 {name=l184 lab=vdd}
T {MPLE: leg E, u into vcn over vbcm} 2090 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2450 0 0 {name=MPLEC l=1u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2420 2 0 {name=l185 lab=ple}
C {lab_pin.sym} 2020 2480 2 0 {name=l186 lab=vcn}
C {lab_pin.sym} 1980 2450 0 0 {name=l187 lab=vbcp}
C {lab_pin.sym} 2020 2450 2 0 {name=l188 lab=vdd}
T {MPLEC: cascode at MP3C's current density: its mirror works at MP3's V_SD} 2090 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=MNCN l=1u w=10.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 2 0 {name=l189 lab=vcn}
C {lab_pin.sym} 2020 2630 2 0 {name=l190 lab=vbcm}
C {lab_pin.sym} 1980 2600 0 0 {name=l191 lab=vcn}
C {lab_pin.sym} 2020 2600 2 0 {name=l192 lab=vss}
T {MNCN: diode at M2C's current density on top of ME: vcn = V(vbcm) + V_GS(M2C), the multiplier's} 2090 2570 0 0 0.15 0.15 {}
T {NMOS cascode gate, at no current of its own; ME's current and vbcm do not change} 2090 2584 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2750 0 0 {name=ME l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2720 2 0 {name=l193 lab=vbcm}
C {lab_pin.sym} 2020 2780 2 0 {name=l194 lab=vss}
C {lab_pin.sym} 1980 2750 0 0 {name=l195 lab=vbcm}
C {lab_pin.sym} 2020 2750 2 0 {name=l196 lab=vss}
T {ME: copy of one CMFB half-tail (the core's reference)} 2090 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2300 0 0 {name=MPLF l=8u w=3.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2270 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 3020 2330 2 0 {name=l198 lab=plf}
C {lab_pin.sym} 2980 2300 0 0 {name=l199 lab=pg}
C {lab_pin.sym} 3020 2300 2 0 {name=l200 lab=vdd}
T {MPLF: leg F, u into the NMOS reference of the sinks} 3090 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2450 0 0 {name=MPLFC l=1u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2420 2 0 {name=l201 lab=plf}
C {lab_pin.sym} 3020 2480 2 0 {name=l202 lab=vnr}
C {lab_pin.sym} 2980 2450 0 0 {name=l203 lab=vbcp}
C {lab_pin.sym} 3020 2450 2 0 {name=l204 lab=vdd}
T {MPLFC: cascode at MP3C's current density: its mirror works at MP3's V_SD} 3090 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2600 0 0 {name=MNRX l=1u w=10.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2570 2 0 {name=l205 lab=vnr}
C {lab_pin.sym} 3020 2630 2 0 {name=l206 lab=nrx}
C {lab_pin.sym} 2980 2600 0 0 {name=l207 lab=vcn}
C {lab_pin.sym} 3020 2600 2 0 {name=l208 lab=vss}
T {MNRX: low-voltage cascode of MNR (gate vcn, as MNSC): MNR works at the V_DS of its copies,} 3090 2570 0 0 0.15 0.15 {}
T {which keeps the copies' ratio within 0.3%} 3090 2584 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2750 0 0 {name=MNR l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2720 2 0 {name=l209 lab=nrx}
C {lab_pin.sym} 3020 2780 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 2980 2750 0 0 {name=l211 lab=vnr}
C {lab_pin.sym} 3020 2750 2 0 {name=l212 lab=vss}
T {MNR: NMOS reference of the sinks: gm/ID 10 at u needs W/L = 0.1; 20 um long for} 3090 2720 0 0 0.15 0.15 {}
T {the area (40 um2) a 0.5 uA NMOS can have in strong inversion} 3090 2734 0 0 0.15 0.15 {}
T {Replica half-circuit of the OTA (DR23; replaces leg C): vbp is the gate at which one OTA half carries the main tail's current} 4000 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2300 0 0 {name=MRL l=4u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2330 0 0 {name=lMRL_d lab=rp}
C {lab_pin.sym} 3980 2300 0 1 {name=lMRL_g lab=vbp}
C {lab_pin.sym} 4020 2270 0 0 {name=lMRL_s lab=vdd}
C {lab_pin.sym} 4020 2300 0 0 {name=lMRL_b lab=vdd}
T {MRL: replica of the PMOS load M7 (8 x 1.5 x 4 um since issue 6 session 3, was 8 x 0.75 x 2: follows M7), diode through MRPC: vbp is its gate, so the loads carry what MRT carries at the core's V_S} 3940 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2450 0 0 {name=MRPC l=0.5u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2480 0 0 {name=lMRPC_d lab=vbp}
C {lab_pin.sym} 3980 2450 0 1 {name=lMRPC_g lab=vbcp}
C {lab_pin.sym} 4020 2420 0 0 {name=lMRPC_s lab=rp}
C {lab_pin.sym} 4020 2450 0 0 {name=lMRPC_b lab=vdd}
T {MRPC: replica of the PMOS cascode M5 (8 x 1.5 x 0.5 um, gate vbcp): MRL works at the loads' V_SD} 3940 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2600 0 0 {name=MRC l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2570 0 0 {name=lMRC_d lab=vbp}
C {lab_pin.sym} 3980 2600 0 1 {name=lMRC_g lab=vbcn}
C {lab_pin.sym} 4020 2630 0 0 {name=lMRC_s lab=rd}
C {lab_pin.sym} 4020 2600 0 0 {name=lMRC_b lab=vss}
T {MRC: replica of the NMOS cascode M3 (16 x 2 x 0.5 um), gate vbcn: rd = vbcn - V_GS(cascode) = dref, the level at which the boost holds the input's drain} 3940 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2750 0 0 {name=MRI l=0.2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2720 0 0 {name=lMRI_d lab=rd}
C {lab_pin.sym} 3980 2750 0 1 {name=lMRI_g lab=vicm}
C {lab_pin.sym} 4020 2780 0 0 {name=lMRI_s lab=rs}
C {lab_pin.sym} 4020 2750 0 0 {name=lMRI_b lab=vss}
T {MRI: replica of the input device M1 (2 x 0.4 x 0.2 um) at vicm: rs = vicm - V_GS(in) = the core's tail node in track (cm_track prints both)} 3940 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2900 0 0 {name=MRT l=8u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2870 0 0 {name=lMRT_d lab=rs}
C {lab_pin.sym} 3980 2900 0 1 {name=lMRT_g lab=vbn}
C {lab_pin.sym} 4020 2930 0 0 {name=lMRT_s lab=vss}
C {lab_pin.sym} 4020 2900 0 0 {name=lMRT_b lab=vss}
T {MRT: replica of the main tail M9 with its area (16 x 1 x 8 um since issue 6 session 3, was 1 x 4: follows M9; gate vbn): 8u = 4.25 uA at tt, each replica device at the core's current per finger (DR23, not one finger each)} 3940 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 2300 0 0 {name=MD l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 2270 2 0 {name=l229 lab=vdd}
C {lab_pin.sym} 5020 2330 2 0 {name=l230 lab=vbcp}
C {lab_pin.sym} 4980 2300 0 0 {name=l231 lab=vbcp}
C {lab_pin.sym} 5020 2300 2 0 {name=l232 lab=vdd}
T {MD: offset diode from vdd (the core's reference); also the gate of MP3C, MP4C and the leg cascodes} 5090 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 2600 0 0 {name=MNSD l=1u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 2570 2 0 {name=l233 lab=vbcp}
C {lab_pin.sym} 5020 2630 2 0 {name=l234 lab=nsd}
C {lab_pin.sym} 4980 2600 0 0 {name=l235 lab=vcn}
C {lab_pin.sym} 5020 2600 2 0 {name=l236 lab=vss}
T {MNSD: cascode of the sink (half of MNSC)} 5090 2570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 2750 0 0 {name=MNRD l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 2720 2 0 {name=l237 lab=nsd}
C {lab_pin.sym} 5020 2780 2 0 {name=l238 lab=vss}
C {lab_pin.sym} 4980 2750 0 0 {name=l239 lab=vnr}
C {lab_pin.sym} 5020 2750 2 0 {name=l240 lab=vss}
T {MNRD: leg D: half-width copy of MNR, sinks u/2 from vbcp (sets a voltage only)} 5090 2720 0 0 0.15 0.15 {}
