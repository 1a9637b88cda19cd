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
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbcn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbcp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ctl_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M7 l=4u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l1 lab=pp}
C {lab_pin.sym} -20 -700 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -730 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdd}
T {M7 PMOS load (p): 8 x 1.5 um, L 4 (was 8 x 0.75 um, L 2): the same W/L, current and gm/ID about 10 (strong-ish inversion: less noise and mirror mismatch than weak inversion) on four times the gate area, because each load against its replica MRL (bias) was 1.26 mV of held-CM sigma (issue 6 session 3 budget: scratch sensitivity of the output CM to each device's V_T, W and L on the extracted core, tt, 2026-12-25; design notes S1), about 0.63 mV now; 8 fingers = 8 x the vbp reference finger (MRL in bias, the CMFB's MLR stack and the boost tails M14, M19 copy the same finger) || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 4.26 uA, gm/ID 10.0, gm/gds 52, |V_DS| 0.228 V, |V_DS,sat| 0.185 V} -60 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M8 l=4u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l5 lab=pn}
C {lab_pin.sym} 580 -700 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 620 -730 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -700 0 0 {name=l8 lab=vdd}
T {M8 PMOS load (n): as M7 || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 4.26 uA, gm/ID 10.0, gm/gds 52, |V_DS| 0.228 V, |V_DS,sat| 0.185 V} 540 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M5 l=0.5u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 -450 0 1 {name=l10 lab=vbcp}
C {lab_pin.sym} 20 -480 0 0 {name=l11 lab=pp}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vdd}
T {M5 PMOS cascode (p): 8 x 1.5 um, L 0.5: weak inversion (small V_DS,sat); its gm/gds (op below) makes the PMOS side's R_out some 25 times the NMOS side's, so the gain is set by M1 and M3 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 20.4, gm/gds 110, |V_DS| 0.372 V, |V_DS,sat| 0.123 V} -60 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M6 l=0.5u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -420 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 580 -450 0 1 {name=l14 lab=vbcp}
C {lab_pin.sym} 620 -480 0 0 {name=l15 lab=pn}
C {lab_pin.sym} 620 -450 0 0 {name=l16 lab=vdd}
T {M6 PMOS cascode (n): as M5 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 20.4, gm/gds 110, |V_DS| 0.372 V, |V_DS,sat| 0.123 V} 540 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 -200 0 1 {name=l18 lab=gcp}
C {lab_pin.sym} 20 -170 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 20 -200 0 0 {name=l20 lab=vss}
T {M3 NMOS cascode (p), gate gcp from the boost amplifier M14-M18: 16 x 2 um, L 0.5: deep weak inversion for the least V_DS,sat (the window at out = 0.43 V); L 0.5 keeps its gate capacitance small so the boost loop stays fast (the gain now comes from the boost, not from L) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 29.1, gm/gds 16, |V_DS| 0.226 V, |V_DS,sat| 0.112 V} -60 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 580 -200 0 1 {name=l22 lab=gcn}
C {lab_pin.sym} 620 -170 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vss}
T {M4 NMOS cascode (n), gate gcn from the boost amplifier M19-M23: as M3 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 29.1, gm/gds 16, |V_DS| 0.226 V, |V_DS,sat| 0.112 V} 540 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 l=0.2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l25 lab=dp}
C {lab_pin.sym} -20 50 0 1 {name=l26 lab=xp}
C {lab_pin.sym} 20 80 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 50 0 0 {name=l28 lab=vss}
T {M1 input (gate xp, drain to outp): 2 x 0.4 um, L 0.2 (was L 0.13): past the kit's reverse-short-channel peak at 0.13, V_th is lower, which lifts the tail node by about 60 mV to 0.139 V at ss_cold, so the tail leaves triode there (DR13: the hold's second CM path), and 0.267 V at ff_hot (ota_ac runs, 2026-12-25). 4 fingers (0.173 V at ss_cold) crushed the NMOS cascode at full scale at ff_hot: gain_err 0.79% (signoff sim gain, ff_hot, 2026-12-25) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 14.3, gm/gds 10, |V_DS| 0.172 V, |V_DS,sat| 0.153 V} -60 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M2 l=0.2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 580 50 0 1 {name=l30 lab=xn}
C {lab_pin.sym} 620 80 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 620 50 0 0 {name=l32 lab=vss}
T {M2 input (gate xn, drain to outn): as M1 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 14.3, gm/gds 10, |V_DS| 0.172 V, |V_DS,sat| 0.153 V} 540 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=8u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 300 0 1 {name=l34 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {M9 main tail: 16 x 1 um, L 8 (was L 4, and L 1 before that): W kept, so each split tail device stays at half its width; L 8 with its copies (M13; MA2, MRT in bias) doubles the area and lowers gm/ID (14.3, was 17.8), so M9's current mismatch against the replica tail MRT falls from 0.85% to about 0.5% sigma (M9 and MRT were 1.6 mV of held-CM sigma each, issue 6 session 3 budget: scratch sensitivity of the output CM to each device's V_T, W and L on the extracted core, tt, 2026-12-25; design notes S1). gain_err 0.154% at ff_hot with it (signoff sim gain --corner ff_hot --schematic, 2026-12-25; an earlier round's 1.11% at L 8 was on a core whose dref follower M12 has changed since). Moderate inversion, V_DS,sat about 0.15 V under V_S; long L keeps g_ds low (the hold's second CM path, DR13); 16 fingers = 16/10 of the vbn reference MA2 (bias), the replica's tail MRT has the same 16 fingers || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 4.26 uA, gm/ID 14.3, gm/gds 38, |V_DS| 0.200 V, |V_DS,sat| 0.150 V} -60 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M10 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 380 300 0 1 {name=l38 lab=ctl_i}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {M10 split tail: W/2 of M9 (8 x 1 um, L 4: its gate area and M8's load the ctl node, the CM loop's second pole; at L 8 the least CM phase margin fell to 50.7 deg at tt and 41.0 deg at ff_hot, signoff sim cm_loop, schematic, 2026-12-25), gate ctl_i; the CM loop sets M10 + M11 to about half the tail. Half width keeps the ctl node's capacitance low (CM loop's second pole); the control device M8 (cmfb) has 8 fingers of the same 1 x 4 um || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 17.8, gm/gds 34, |V_DS| 0.202 V, |V_DS,sat| 0.132 V} 340 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 780 300 0 1 {name=l42 lab=ctl_i}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {M11 split tail: as M10 (two halves for the common-centroid array with M1, M2, M9) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 17.8, gm/gds 34, |V_DS| 0.202 V, |V_DS,sat| 0.132 V} 740 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -520 -200 0 1 {name=l46 lab=vbcn}
C {lab_pin.sym} -480 -170 0 0 {name=l47 lab=dref}
C {lab_pin.sym} -480 -200 0 0 {name=l48 lab=vss}
T {M12 dref follower (1 um, L 2; was one finger of M3, 2 um, L 0.5), gate vbcn: dref = vbcn - V_GS(M12). At 0.58 uA/sq (M3: 0.07) V_GS is higher and falls less with temperature, so dref sits 32 mV (tt, ff_hot) and 19 mV (ss_cold) under the level vbcn alone put on M3's source: the input's drain is placed to share the stack's shortfall with the cascode at the 0.43 V output (design-notes, issue 6, headroom note 13; the bias replica's MRC still sits at the old level) || op (tt, hold at vocm 0.58 V, outp 0.43 V; scratch operating-point run of the headroom deck, 2026-12-25): ID 0.29 uA, |V_DS| 0.843 V, |V_DS,sat| 0.118 V} -560 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 50 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 20 0 0 {name=l49 lab=dref}
C {lab_pin.sym} -520 50 0 1 {name=l50 lab=vbn}
C {lab_pin.sym} -480 80 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -480 50 0 0 {name=l52 lab=vss}
T {M13 sink of M12: one finger of the main tail M9 (1 um, L 8, gate vbn), about M3's current per finger || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 0.28 uA, gm/ID 14.1, gm/gds 49, |V_DS| 0.364 V, |V_DS,sat| 0.150 V} -560 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -700 0 0 {name=M14 l=4u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -670 0 0 {name=l53 lab=sap}
C {lab_pin.sym} -1320 -700 0 1 {name=l54 lab=vbp}
C {lab_pin.sym} -1280 -730 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -1280 -700 0 0 {name=l56 lab=vdd}
T {M14 tail of boost amplifier p: half a finger of the PMOS load (0.75 um, L 4, gate vbp; follows the load's finger, issue 6 session 3), about 0.28 uA: its loop stays well above the GBW || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 0.29 uA, gm/ID 10.0, gm/gds 261, |V_DS| 0.444 V, |V_DS,sat| 0.185 V} -1360 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -450 0 0 {name=M15 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -420 0 0 {name=l57 lab=gcp}
C {lab_pin.sym} -1320 -450 0 1 {name=l58 lab=dp}
C {lab_pin.sym} -1280 -480 0 0 {name=l59 lab=sap}
C {lab_pin.sym} -1280 -450 0 0 {name=l60 lab=vdd}
T {M15 boost p, sense input (gate dp): PMOS, so that an input at 0.3 V and an output at M3's gate both fit; 2 x 1 um, L 0.5, weak inversion. dp up -> M15 current down -> gcp down -> dp down: negative feedback || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA, gm/ID 26.6, gm/gds 49, |V_DS| 0.130 V, |V_DS,sat| 0.111 V} -1360 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -450 0 0 {name=M16 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -420 0 0 {name=l61 lab=dmp}
C {lab_pin.sym} -920 -450 0 1 {name=l62 lab=dref}
C {lab_pin.sym} -880 -480 0 0 {name=l63 lab=sap}
C {lab_pin.sym} -880 -450 0 0 {name=l64 lab=vdd}
T {M16 boost p, reference input (gate dref): as M15 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA, gm/ID 28.7, gm/gds 351, |V_DS| 0.559 V, |V_DS,sat| 0.109 V} -960 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -230 0 0 {name=l65 lab=dmp}
C {lab_pin.sym} -920 -200 0 1 {name=l66 lab=dmp}
C {lab_pin.sym} -880 -170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -880 -200 0 0 {name=l68 lab=vss}
T {M17 boost p, NMOS mirror diode: 1 um, L 1 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA, gm/ID 27.5, gm/gds 24, |V_DS| 0.219 V, |V_DS,sat| 0.111 V} -960 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -200 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -230 0 0 {name=l69 lab=gcp}
C {lab_pin.sym} -1320 -200 0 1 {name=l70 lab=dmp}
C {lab_pin.sym} -1280 -170 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -1280 -200 0 0 {name=l72 lab=vss}
T {M18 boost p, NMOS mirror output into gcp: as M17 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA, gm/ID 26.7, gm/gds 41, |V_DS| 0.648 V, |V_DS,sat| 0.111 V} -1360 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=M19 l=4u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 0 {name=l73 lab=san}
C {lab_pin.sym} 1480 -700 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 1520 -730 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 -700 0 0 {name=l76 lab=vdd}
T {M19 tail of boost amplifier n: as M14 || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25): ID 0.29 uA, gm/ID 10.0, gm/gds 261, |V_DS| 0.444 V, |V_DS,sat| 0.185 V} 1440 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=M20 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -420 0 0 {name=l77 lab=gcn}
C {lab_pin.sym} 1480 -450 0 1 {name=l78 lab=dn}
C {lab_pin.sym} 1520 -480 0 0 {name=l79 lab=san}
C {lab_pin.sym} 1520 -450 0 0 {name=l80 lab=vdd}
T {M20 boost n, sense input (gate dn): as M15 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA, gm/ID 26.6, gm/gds 49, |V_DS| 0.130 V, |V_DS,sat| 0.111 V} 1440 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -450 0 0 {name=M21 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -420 0 0 {name=l81 lab=dmn}
C {lab_pin.sym} 1880 -450 0 1 {name=l82 lab=dref}
C {lab_pin.sym} 1920 -480 0 0 {name=l83 lab=san}
C {lab_pin.sym} 1920 -450 0 0 {name=l84 lab=vdd}
T {M21 boost n, reference input (gate dref): as M16 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA, gm/ID 28.7, gm/gds 351, |V_DS| 0.559 V, |V_DS,sat| 0.109 V} 1840 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l85 lab=dmn}
C {lab_pin.sym} 1880 -200 0 1 {name=l86 lab=dmn}
C {lab_pin.sym} 1920 -170 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1920 -200 0 0 {name=l88 lab=vss}
T {M22 boost n, NMOS mirror diode: as M17 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA, gm/ID 27.5, gm/gds 24, |V_DS| 0.219 V, |V_DS,sat| 0.111 V} 1840 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l89 lab=gcn}
C {lab_pin.sym} 1480 -200 0 1 {name=l90 lab=dmn}
C {lab_pin.sym} 1520 -170 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l92 lab=vss}
T {M23 boost n, NMOS mirror output into gcn: as M18 || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA, gm/ID 26.7, gm/gds 41, |V_DS| 0.648 V, |V_DS,sat| 0.111 V} 1440 -150 0 0 0.18 0.18 {}
T {ota: NMOS-input telescopic cascode OTA with PMOS cascode loads and a split tail (railtrim-sampler core)} -400 -1000 0 0 0.22 0.22 {}
T {Sign: the device with gate xp drains (through M3) into outp, so outp - outn = -A (xp - xn).} -400 -960 0 0 0.22 0.22 {}
T {Unit current u = 0.53125 uA: tail 16u = 8.5 uA (M9 8u from vbn, M10 + M11 8u from ctl_i at balance), 8u per side.} -400 -920 0 0 0.22 0.22 {}
T {Headroom (DR3): x at vicm = 0.7 V; V_S = 0.7 - V_GS(M1) must exceed V_DS,sat of the tail, and V_S + V_DS(M1) + V_DS,sat(M3) <= 0.43 V.} -400 -880 0 0 0.22 0.22 {}
T {Gain boost: at that V_DS the L 0.13 input pair has gm/gds of about 9 and a plain NMOS cascode gave 49.8 dB (tt, ota_ac, 2026-12-25; 56 needed).} -400 -840 0 0 0.22 0.22 {}
T {Each NMOS cascode's gate is driven by a one-stage PMOS-input amplifier that holds its source at dref = vbcn - V_GS(M12) (M12 at L 2: 19-32 mV under the level vbcn alone sets; headroom note 13).} -400 -800 0 0 0.22 0.22 {}
T {Boost currents: M14 + M19 + M13, about 0.8 uA.} -400 -760 0 0 0.22 0.22 {}
