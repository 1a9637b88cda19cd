v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=xp}
C {iopin.sym} -400 150 0 0 {name=p6 lab=xn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 210 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p9 lab=xrefp}
C {ipin.sym} -400 510 0 0 {name=p18 lab=xrefn}
C {ipin.sym} -400 270 0 0 {name=p10 lab=s_in}
C {ipin.sym} -400 300 0 0 {name=p11 lab=s_in_b}
C {ipin.sym} -400 330 0 0 {name=p12 lab=s_bp}
C {ipin.sym} -400 360 0 0 {name=p13 lab=s_bp_b}
C {ipin.sym} -400 390 0 0 {name=p14 lab=s_fl}
C {ipin.sym} -400 420 0 0 {name=p15 lab=s_fl_b}
C {ipin.sym} -400 450 0 0 {name=p16 lab=s_rst}
C {ipin.sym} -400 480 0 0 {name=p17 lab=s_rst_b}
T {sampler: bottom-plate, flip-around sampling network of railtrim-sampler, both sides (p left, n right)} -400 -450 0 0 0.25 0.25 {}
T {Track: s_in puts inp on the left plate (lp), s_bp holds the top plate x at its reference xref (vicm at the top level), s_rst shorts outp to outn.} -400 -425 0 0 0.25 0.25 {}
T {trk_e falls: s_bp opens first (the sampling instant). Hold: s_fl puts lp on the output, out_diff = in_diff.} -400 -400 0 0 0.25 0.25 {}
T {s_X drives the NMOS gate of TG X, s_X_b its PMOS gate. Every TG sized at ss_cold over 0.43-0.77 V (DR4), s_in also for DR5.} -400 -375 0 0 0.25 0.25 {}
T {L: NMOS 0.4 um, PMOS 0.3 um, where the reverse short-channel effect has lowered V_th (single-device L sweep, ss_cold). s_in: DR31 at ss_cold too.} -400 -350 0 0 0.25 0.25 {}
T {Figures: signoff sim signoff/railtrim.toml tg_ron --corner tt|ss_cold|ff_hot --samples 0 (benches/tg_ron.sp), 2026-12-26, schematic and extracted (layout/sampler.tcl); cx_ota = 25 fF estimate.} -400 -325 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 70 3 0 {name=MN_IN_P l=0.4u w=16.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_IN_P: s_in NMOS: L 0.4 um is past the knee of the reverse short-
channel effect (R per square at ss_cold, 0.43 V: 82 kOhm at 0.13 um, 14
kOhm at 0.4 um). W 16.8 um as 4 wide fingers of 4.2 um (DR31): R_on
variation over 0.475-0.725 V at ss_cold 232 Ohm (limit 300; 2125 at
2.4 um); 4.2 um fingers beat 1.2 um ones of the same W by 9% there
(narrow-width V_th rise; scratch tg_ron sweeps, 2026-12-26)} -60 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -70 1 0 {name=MP_IN_P l=0.3u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_IN_P: s_in PMOS: W 42 um (6 fingers of 7 um) = 2.5 Wn, L 0.3 um: at
ss_cold the NMOS is the weak half at mid-rail, so the flattest R_on wants
more NMOS than at tt (3.5); DR31: 231.7 / 61.8 / 9.8 Ohm variation at
ss_cold / tt / ff_hot (limit 300), R_on 0.583 kOhm worst (tg_ron, both
views). Costs (scratch .ac, tt): s_in 185 fF and s_in_b 291 fF with both
sides on, extracted (22 and 55 fF before); 34.5 fF on lp per side with
s_in off (6.9 before)} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 70 3 0 {name=MN_BP_P l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_BP_P: s_bp NMOS: at 0.7 V it is off at ss_cold (V_GS 0.38 V) and
helps at tt/ff; W 2 um, L 0.4 um: half the PMOS width (equal widths made
x's CM step -1.9 mV at ff_hot, scratch timing run 2026-12-25)} 1430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -70 1 0 {name=MP_BP_P l=0.3u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_BP_P: s_bp PMOS carries at 0.7 V: W 4 um (2 fingers), L 0.3 um: R_on
4.30 kOhm at ss_cold, 2.35 kOhm at tt; kept small for x's capacitance
and injection: x CM step at opening +1.1 mV tt, +1.2 mV ss_cold (scratch
timing run)} 1430 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 370 3 0 {name=MN_FL_P l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_FL_P: s_fl NMOS: W 1 um, L 0.4 um; half of s_in: this switch only
sets a pole in the hold loop} 560 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 230 1 0 {name=MP_FL_P l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_FL_P: s_fl PMOS: W 3.2 um (2 fingers), L 0.3 um: R_on 9.91 kOhm worst
at ss_cold; pole 1/(2 pi R_on (C_x series Cs + C_par)) = 124.7 MHz at
ss_cold extracted (193.6 on the schematic: s_in's junctions and the
buses on lp) against 35 MHz needed (5 beta GBW)} 560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 910 0 1 0 {name=CS_P model=cap_cmim w=12.855e-6 l=12.855e-6 m=4 spiceprefix=X}
T {CS_P: Cs: 4 units (m=4) of cap_cmim 12.855 um square, drawn in common
centroid with CS_N's (layout/sampler.tcl): 4 x (1.5 fF/um2 x 165.25 um2 +
40 aF/um x 51.42 um) = 999.7 fF by the model card at tt (one 25.765 um
square: 999.9 fF). Top plate (c0) on x, bottom plate on the switched
side. Extracted, tg_ron's cs_pf: 1.0082 / 1.1073 / 0.9091 pF at tt /
ss_cold / ff_hot (7.6 fF of it x-to-lp wiring); the generator draws the
unit 12.86 um on its 10 nm grid (LVS within 1%)} 760 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 870 3 0 {name=MN_IN_N l=0.4u w=16.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_IN_N: as MN_IN_P (side n)} -60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 730 1 0 {name=MP_IN_N l=0.3u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_IN_N: as MP_IN_P (side n)} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 870 3 0 {name=MN_BP_N l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_BP_N: as MN_BP_P (side n)} 1430 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 730 1 0 {name=MP_BP_N l=0.3u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_BP_N: as MP_BP_P (side n)} 1430 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1170 3 0 {name=MN_FL_N l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_FL_N: as MN_FL_P (side n)} 560 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1030 1 0 {name=MP_FL_N l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_FL_N: as MP_FL_P (side n)} 560 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 910 800 1 0 {name=CS_N model=cap_cmim w=12.855e-6 l=12.855e-6 m=4 spiceprefix=X}
T {CS_N: as CS_P (side n)} 760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MN_RST l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN_RST: s_rst NMOS: W 1 um, L 0.4 um, as s_fl} 1560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 600 2 0 {name=MP_RST l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP_RST: s_rst PMOS: W 3.2 um (2 fingers), L 0.3 um: R_on 9.91 kOhm worst
at ss_cold; with 1 pF per side in series (0.5 pF) a 5 ns reset time
constant, about 100 in the 490 ns track} 1920 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -90 0 1 {name=l1 lab=s_in_b}
C {lab_pin.sym} 200 90 0 1 {name=l2 lab=s_in}
C {lab_pin.sym} 200 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l5 lab=inp}
C {lab_wire.sym} 290 0 0 0 {name=w6 lab=lpp}
C {lab_pin.sym} 1530 -90 0 1 {name=l8 lab=s_bp_b}
C {lab_pin.sym} 1530 90 0 1 {name=l9 lab=s_bp}
C {lab_pin.sym} 1530 -50 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1530 50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1300 -150 3 0 {name=l13 lab=xp}
C {lab_pin.sym} 1640 0 0 1 {name=l14 lab=xrefp}
C {lab_pin.sym} 500 210 0 1 {name=l15 lab=s_fl_b}
C {lab_pin.sym} 500 390 0 1 {name=l16 lab=s_fl}
C {lab_pin.sym} 500 250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 350 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1900 300 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 200 710 0 1 {name=l20 lab=s_in_b}
C {lab_pin.sym} 200 890 0 1 {name=l21 lab=s_in}
C {lab_pin.sym} 200 750 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 200 850 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 0 800 0 0 {name=l24 lab=inn}
C {lab_wire.sym} 290 800 0 0 {name=w25 lab=lpn}
C {lab_pin.sym} 1530 710 0 1 {name=l27 lab=s_bp_b}
C {lab_pin.sym} 1530 890 0 1 {name=l28 lab=s_bp}
C {lab_pin.sym} 1530 750 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1530 850 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1300 650 3 0 {name=l32 lab=xn}
C {lab_pin.sym} 1640 800 0 1 {name=l33 lab=xrefn}
C {lab_pin.sym} 500 1010 0 1 {name=l34 lab=s_fl_b}
C {lab_pin.sym} 500 1190 0 1 {name=l35 lab=s_fl}
C {lab_pin.sym} 500 1050 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 500 1150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1900 1100 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 1660 600 0 0 {name=l39 lab=s_rst}
C {lab_pin.sym} 1880 600 0 1 {name=l40 lab=s_rst_b}
C {lab_pin.sym} 1700 600 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l42 lab=vdd}
N 170 -50 170 0 {lab=}
N 170 0 170 50 {lab=}
N 230 -50 230 0 {lab=}
N 230 0 230 50 {lab=}
N 0 0 170 0 {lab=}
N 230 0 290 0 {lab=}
N 290 0 350 0 {lab=}
N 350 0 420 0 {lab=}
N 420 0 880 0 {lab=}
N 1500 -50 1500 0 {lab=}
N 1500 0 1500 50 {lab=}
N 1560 -50 1560 0 {lab=}
N 1560 0 1560 50 {lab=}
N 940 0 1100 0 {lab=}
N 1100 0 1300 0 {lab=}
N 1300 0 1500 0 {lab=}
N 1300 -150 1300 0 {lab=}
N 1560 0 1640 0 {lab=}
N 470 250 470 300 {lab=}
N 470 300 470 350 {lab=}
N 530 250 530 300 {lab=}
N 530 300 530 350 {lab=}
N 350 0 350 300 {lab=}
N 350 300 470 300 {lab=}
N 530 300 1770 300 {lab=}
N 1770 300 1900 300 {lab=}
N 170 750 170 800 {lab=}
N 170 800 170 850 {lab=}
N 230 750 230 800 {lab=}
N 230 800 230 850 {lab=}
N 0 800 170 800 {lab=}
N 230 800 290 800 {lab=}
N 290 800 350 800 {lab=}
N 350 800 420 800 {lab=}
N 420 800 880 800 {lab=}
N 1500 750 1500 800 {lab=}
N 1500 800 1500 850 {lab=}
N 1560 750 1560 800 {lab=}
N 1560 800 1560 850 {lab=}
N 940 800 1100 800 {lab=}
N 1100 800 1300 800 {lab=}
N 1300 800 1500 800 {lab=}
N 1300 650 1300 800 {lab=}
N 1560 800 1640 800 {lab=}
N 470 1050 470 1100 {lab=}
N 470 1100 470 1150 {lab=}
N 530 1050 530 1100 {lab=}
N 530 1100 530 1150 {lab=}
N 350 800 350 1100 {lab=}
N 350 1100 470 1100 {lab=}
N 530 1100 1770 1100 {lab=}
N 1770 1100 1900 1100 {lab=}
N 1700 570 1770 570 {lab=}
N 1770 570 1840 570 {lab=}
N 1700 630 1770 630 {lab=}
N 1770 630 1840 630 {lab=}
N 1770 300 1770 570 {lab=}
N 1770 630 1770 1100 {lab=}
