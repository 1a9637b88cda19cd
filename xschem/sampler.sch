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
C {ipin.sym} -400 240 0 0 {name=p9 lab=vicm}
C {ipin.sym} -400 270 0 0 {name=p10 lab=s_in}
C {ipin.sym} -400 300 0 0 {name=p11 lab=s_in_b}
C {ipin.sym} -400 330 0 0 {name=p12 lab=s_bp}
C {ipin.sym} -400 360 0 0 {name=p13 lab=s_bp_b}
C {ipin.sym} -400 390 0 0 {name=p14 lab=s_fl}
C {ipin.sym} -400 420 0 0 {name=p15 lab=s_fl_b}
C {ipin.sym} -400 450 0 0 {name=p16 lab=s_rst}
C {ipin.sym} -400 480 0 0 {name=p17 lab=s_rst_b}
T {sampler: bottom-plate, flip-around sampling network of railtrim-sampler, both sides (p left, n right)} -400 -350 0 0 0.25 0.25 {}
T {Track: s_in puts inp on the left plate (lp), s_bp holds the top plate x at vicm, s_rst shorts outp to outn.} -400 -325 0 0 0.25 0.25 {}
T {trk_e falls: s_bp opens first (the sampling instant). Hold: s_fl puts lp on the output, out_diff = in_diff.} -400 -300 0 0 0.25 0.25 {}
T {s_X drives the NMOS gate of TG X, s_X_b its PMOS gate. Every TG sized at ss_cold over 0.43-0.77 V (DR4), s_in also for DR5.} -400 -275 0 0 0.25 0.25 {}
T {L: NMOS 0.4 um, PMOS 0.3 um, where the reverse short-channel effect has lowered V_th (single-device L sweep, ss_cold).} -400 -250 0 0 0.25 0.25 {}
T {Figures: signoff sim tg_ron (benches/tg_ron.sp) at tt, ss_cold, ff_hot, 2026-12-25, cx_ota = 25 fF estimate.} -400 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN_IN_P l=0.4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l1 lab=inp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=s_in}
C {lab_pin.sym} 220 30 2 0 {name=l3 lab=lpp}
C {lab_pin.sym} 220 0 2 0 {name=l4 lab=vss}
T {MN_IN_P: s_in NMOS: L 0.4 um is past the knee of the reverse short-
channel effect (R per square at ss_cold, 0.43 V: 82 kOhm at 0.13 um, 14
kOhm at 0.4 um; single-device L sweep, 2026-12-25); W 2.4 um, 2 fingers
of 1.2 um} 290 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP_IN_P l=0.3u w=8.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l5 lab=lpp}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=s_in_b}
C {lab_pin.sym} 920 30 2 0 {name=l7 lab=inp}
C {lab_pin.sym} 920 0 2 0 {name=l8 lab=vdd}
T {MP_IN_P: s_in PMOS: W 8.4 um (4 fingers of 2.1 um) = 3.5 Wn, L 0.3 um:
the N/P balance with the flattest R_on at tt (DR5): 1.47 kOhm max, 152
Ohm variation over 0.475-0.725 V (limit 300); ss_cold worst 3.92 kOhm,
in_tau 5.4 ns (limit 49)} 990 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN_BP_P l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l9 lab=xp}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=s_bp}
C {lab_pin.sym} 220 330 2 0 {name=l11 lab=vicm}
C {lab_pin.sym} 220 300 2 0 {name=l12 lab=vss}
T {MN_BP_P: s_bp NMOS: at 0.7 V it is off at ss_cold (V_GS 0.38 V) and
helps at tt/ff; W 2 um, L 0.4 um: half the PMOS width (equal widths made
x's CM step -1.9 mV at ff_hot, scratch timing run 2026-12-25)} 290 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP_BP_P l=0.3u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l13 lab=vicm}
C {lab_pin.sym} 880 300 0 0 {name=l14 lab=s_bp_b}
C {lab_pin.sym} 920 330 2 0 {name=l15 lab=xp}
C {lab_pin.sym} 920 300 2 0 {name=l16 lab=vdd}
T {MP_BP_P: s_bp PMOS carries at 0.7 V: W 4 um (2 fingers), L 0.3 um: R_on
4.30 kOhm at ss_cold, 2.35 kOhm at tt; kept small for x's capacitance
and injection: x CM step at opening +1.1 mV tt, +1.2 mV ss_cold (scratch
timing run)} 990 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN_FL_P l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l17 lab=lpp}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=s_fl}
C {lab_pin.sym} 220 630 2 0 {name=l19 lab=outp}
C {lab_pin.sym} 220 600 2 0 {name=l20 lab=vss}
T {MN_FL_P: s_fl NMOS: W 1 um, L 0.4 um; half of s_in: this switch only
sets a pole in the hold loop} 290 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP_FL_P l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l21 lab=outp}
C {lab_pin.sym} 880 600 0 0 {name=l22 lab=s_fl_b}
C {lab_pin.sym} 920 630 2 0 {name=l23 lab=lpp}
C {lab_pin.sym} 920 600 2 0 {name=l24 lab=vdd}
T {MP_FL_P: s_fl PMOS: W 3.2 um (2 fingers), L 0.3 um: R_on 9.91 kOhm worst
at ss_cold; pole 1/(2 pi R_on (C_x series Cs + C_par)) = 295 MHz at
ss_cold against 35 MHz needed (5 beta GBW)} 990 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CS_P model=cap_cmim w=25.765e-6 l=25.765e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 3 0 {name=l25 lab=xp}
C {lab_pin.sym} 200 930 1 0 {name=l26 lab=lpp}
T {CS_P: Cs: cap_cmim 25.765 um square: 1.5 fF/um2 x 663.8 um2 + 40 aF/um x
103.1 um = 999.9 fF by the model card at tt; tg_ron measures 0.9999 pF
(tt), 1.099 pF (ss_cold), 0.900 pF (ff_hot). Top plate (c0) on x} 240 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CT_P model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 870 3 0 {name=l27 lab=xp}
C {lab_pin.sym} 900 930 1 0 {name=l28 lab=vss}
T {CT_P: CT: top plate x to substrate, estimate until drawn: TopMetal1
strap and via stack to the s_bp switch and the OTA gate, 3 fF (Magic's
extraction table: TopMetal1 5.6 aF/um2 and 37 aF/um; the MIM top plate
itself is shielded by the Metal5 bottom plate)} 940 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=CB_P model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 900 1070 3 0 {name=l29 lab=lpp}
C {lab_pin.sym} 900 1130 1 0 {name=l30 lab=vss}
T {CB_P: CB: bottom plate (Metal5, 26.965 um square with the 0.6 um MIM.c
enclosure) to substrate, estimate: 727 um2 x 7.14 aF/um2 + 107.9 um x
27.5 aF/um = 8.2 fF (Magic's extraction table, typical) + 0.8 fF of
wiring; cparasitic follows the cap corner} 940 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN_IN_N l=0.4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l31 lab=inn}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=s_in}
C {lab_pin.sym} 1820 30 2 0 {name=l33 lab=lpn}
C {lab_pin.sym} 1820 0 2 0 {name=l34 lab=vss}
T {MN_IN_N: as MN_IN_P (side n)} 1890 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MP_IN_N l=0.3u w=8.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=l35 lab=lpn}
C {lab_pin.sym} 2480 0 0 0 {name=l36 lab=s_in_b}
C {lab_pin.sym} 2520 30 2 0 {name=l37 lab=inn}
C {lab_pin.sym} 2520 0 2 0 {name=l38 lab=vdd}
T {MP_IN_N: as MP_IN_P (side n)} 2590 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN_BP_N l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l39 lab=xn}
C {lab_pin.sym} 1780 300 0 0 {name=l40 lab=s_bp}
C {lab_pin.sym} 1820 330 2 0 {name=l41 lab=vicm}
C {lab_pin.sym} 1820 300 2 0 {name=l42 lab=vss}
T {MN_BP_N: as MN_BP_P (side n)} 1890 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MP_BP_N l=0.3u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 2 0 {name=l43 lab=vicm}
C {lab_pin.sym} 2480 300 0 0 {name=l44 lab=s_bp_b}
C {lab_pin.sym} 2520 330 2 0 {name=l45 lab=xn}
C {lab_pin.sym} 2520 300 2 0 {name=l46 lab=vdd}
T {MP_BP_N: as MP_BP_P (side n)} 2590 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN_FL_N l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 2 0 {name=l47 lab=lpn}
C {lab_pin.sym} 1780 600 0 0 {name=l48 lab=s_fl}
C {lab_pin.sym} 1820 630 2 0 {name=l49 lab=outn}
C {lab_pin.sym} 1820 600 2 0 {name=l50 lab=vss}
T {MN_FL_N: as MN_FL_P (side n)} 1890 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MP_FL_N l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 570 2 0 {name=l51 lab=outn}
C {lab_pin.sym} 2480 600 0 0 {name=l52 lab=s_fl_b}
C {lab_pin.sym} 2520 630 2 0 {name=l53 lab=lpn}
C {lab_pin.sym} 2520 600 2 0 {name=l54 lab=vdd}
T {MP_FL_N: as MP_FL_P (side n)} 2590 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CS_N model=cap_cmim w=25.765e-6 l=25.765e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 3 0 {name=l55 lab=xn}
C {lab_pin.sym} 1800 930 1 0 {name=l56 lab=lpn}
T {CS_N: as CS_P (side n)} 1840 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 900 0 0 {name=CT_N model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 870 3 0 {name=l57 lab=xn}
C {lab_pin.sym} 2500 930 1 0 {name=l58 lab=vss}
T {CT_N: as CT_P (side n)} 2540 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1100 0 0 {name=CB_N model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 2500 1070 3 0 {name=l59 lab=lpn}
C {lab_pin.sym} 2500 1130 1 0 {name=l60 lab=vss}
T {CB_N: as CB_P (side n)} 2540 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MN_RST l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 2 0 {name=l61 lab=outp}
C {lab_pin.sym} 180 1400 0 0 {name=l62 lab=s_rst}
C {lab_pin.sym} 220 1430 2 0 {name=l63 lab=outn}
C {lab_pin.sym} 220 1400 2 0 {name=l64 lab=vss}
T {MN_RST: s_rst NMOS: W 1 um, L 0.4 um, as s_fl} 290 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MP_RST l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 2 0 {name=l65 lab=outn}
C {lab_pin.sym} 880 1400 0 0 {name=l66 lab=s_rst_b}
C {lab_pin.sym} 920 1430 2 0 {name=l67 lab=outp}
C {lab_pin.sym} 920 1400 2 0 {name=l68 lab=vdd}
T {MP_RST: s_rst PMOS: W 3.2 um (2 fingers), L 0.3 um: R_on 9.91 kOhm worst
at ss_cold; with 1 pF per side in series (0.5 pF) a 5 ns reset time
constant, about 100 in the 490 ns track} 990 1380 0 0 0.15 0.15 {}
