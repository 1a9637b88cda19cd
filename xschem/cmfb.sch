v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vocm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbcm}
C {opin.sym} -400 240 0 0 {name=p7 lab=ctl_o}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M5 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=do}
C {lab_pin.sym} -20 -600 0 1 {name=l2 lab=do}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {M5 PMOS diode, output side: sums the drain currents of M1a and M2a (1.06 uA at balance); L 2 for a 1:2 mirror that holds its ratio || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 1.08 uA, gm/ID 11.5, gm/gds 206, V_DS 0.485 V, V_DS,sat 0.168 V} -60 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M6 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l5 lab=dr}
C {lab_pin.sym} 380 -600 0 1 {name=l6 lab=dr}
C {lab_pin.sym} 420 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=vdd}
T {M6 PMOS diode, vocm side: load of M1b and M2b, matches M5 so both sides of each pair see the same V_DS || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 1.07 uA, gm/ID 11.5, gm/gds 206, V_DS 0.485 V, V_DS,sat 0.168 V} 340 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=M7 l=2.01u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l9 lab=ctl_o}
C {lab_pin.sym} -420 -600 0 1 {name=l10 lab=do}
C {lab_pin.sym} -380 -630 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -380 -600 0 0 {name=l12 lab=vdd}
T {M7 PMOS mirror of M5 (1 of its 2 fingers): 0.53 uA into the control diode, the only mirror in the path. L 2.01 um (0.5% long) trims the ratio to centre the held output CM between vocm 0.58 and 0.62 V at tt with the bias cell (cm_track); a 20 nm finger step of M8 moves it 3.4 mV (tt, cm_track runs 2026-12-25) || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 11.5, gm/gds 442, V_DS 0.948 V, V_DS,sat 0.168 V} -460 -550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=M1a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l13 lab=do}
C {lab_pin.sym} -20 -350 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 20 -320 0 0 {name=l15 lab=s1a}
C {lab_pin.sym} 20 -350 0 0 {name=l16 lab=vss}
T {M1a pair 1, output side (gate outp): 2 x 1 um, L 2 (long L: low offset, weak inversion) || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 32, V_DS 0.406 V, V_DS,sat 0.119 V} -60 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=M1b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l17 lab=dr}
C {lab_pin.sym} 380 -350 0 1 {name=l18 lab=vocm}
C {lab_pin.sym} 420 -320 0 0 {name=l19 lab=s1b}
C {lab_pin.sym} 420 -350 0 0 {name=l20 lab=vss}
T {M1b pair 1, reference side (gate vocm): as M1a || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 32, V_DS 0.406 V, V_DS,sat 0.119 V} 340 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=M2a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l21 lab=do}
C {lab_pin.sym} 780 -350 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 820 -320 0 0 {name=l23 lab=s2a}
C {lab_pin.sym} 820 -350 0 0 {name=l24 lab=vss}
T {M2a pair 2, output side (gate outn): as M1a || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 32, V_DS 0.406 V, V_DS,sat 0.119 V} 740 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=M2b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l25 lab=dr}
C {lab_pin.sym} 1180 -350 0 1 {name=l26 lab=vocm}
C {lab_pin.sym} 1220 -320 0 0 {name=l27 lab=s2b}
C {lab_pin.sym} 1220 -350 0 0 {name=l28 lab=vss}
T {M2b pair 2, reference side (gate vocm): as M1a || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 32, V_DS 0.406 V, V_DS,sat 0.119 V} 1140 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3a l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=s1a}
C {lab_pin.sym} -20 0 0 1 {name=l30 lab=vbcm}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=vss}
T {M3a half-tail of pair 1 (0.53 uA, copy of the vbcm reference) || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 17.7, gm/gds 31, V_DS 0.310 V, V_DS,sat 0.131 V} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3b l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=s1b}
C {lab_pin.sym} 380 0 0 1 {name=l34 lab=vbcm}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vss}
T {M3b half-tail of pair 1 || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 17.7, gm/gds 31, V_DS 0.310 V, V_DS,sat 0.131 V} 340 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4a l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=s2a}
C {lab_pin.sym} 780 0 0 1 {name=l38 lab=vbcm}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {M4a half-tail of pair 2 || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 17.7, gm/gds 31, V_DS 0.310 V, V_DS,sat 0.131 V} 740 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4b l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=s2b}
C {lab_pin.sym} 1180 0 0 1 {name=l42 lab=vbcm}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vss}
T {M4b half-tail of pair 2 || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 17.7, gm/gds 31, V_DS 0.310 V, V_DS,sat 0.131 V} 1140 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M8 l=1u w=1.84u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l45 lab=ctl_o}
C {lab_pin.sym} -420 0 0 1 {name=l46 lab=ctl_o}
C {lab_pin.sym} -380 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l48 lab=vss}
T {M8 control diode: 2 fingers of 0.92 um, L 1 (the split tail's L; M10 + M11 have 16 fingers of 1 um): at V_DS = V_GS it carries more per finger than the split tail at V_DS = V_S (11% at tt, DIBL; scratch op runs 2026-12-25), so its fingers are 8% narrower to centre the output CM at tt || op (tt, ota_ac DC state, ideal bias currents; scratch operating-point run 2026-12-25): ID 0.54 uA, gm/ID 24.0, gm/gds 25, V_DS 0.252 V, V_DS,sat 0.116 V} -460 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 -170 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 200 -200 0 0 {name=l49 lab=s1a}
C {lab_pin.sym} 200 -140 0 0 {name=l50 lab=s1b}
T {R1 degeneration of pair 1: rppd 0.5 x 36 um x 16 segments, 300 kOhm: with 2/gm (about 150 kOhm, estimate) the pair stays linear to +-0.2 V: at 0.2 V the resistor carries about 0.84 of the half-tail current (estimate); smaller R raised the CM error at full scale (tt, cm_track runs 2026-12-25)} 140 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 -170 0 0 {name=R2 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 1000 -200 0 0 {name=l51 lab=s2a}
C {lab_pin.sym} 1000 -140 0 0 {name=l52 lab=s2b}
T {R2 degeneration of pair 2: as R1} 940 -120 0 0 0.18 0.18 {}
T {cmfb: two degenerated long-L NMOS pairs (outp vs vocm, outn vs vocm), PMOS diode loads, one mirror into the control diode (DR1, DR2)} -500 -900 0 0 0.22 0.22 {}
T {Sign: output CM up -> output-side current (M1a + M2a, diode M5) up -> M7 current up -> ctl_o up -> split tail current up -> output CM down.} -500 -860 0 0 0.22 0.22 {}
T {Budget: 4 half-tails x 0.53 uA + 0.53 uA mirror = 2.66 uA.} -500 -820 0 0 0.22 0.22 {}
T {The two non-dominant poles: M5's diode node (gm 1/(M5) vs M5, M7 and pair drains) and ctl_o (control diode vs split-tail gates).} -500 -780 0 0 0.22 0.22 {}
