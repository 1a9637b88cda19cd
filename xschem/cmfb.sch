v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -1400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 160 0 0 {name=p5 lab=vocm}
C {ipin.sym} -1400 200 0 0 {name=p6 lab=vbcm}
C {opin.sym} -1400 240 0 0 {name=p7 lab=ctl_o}
C {ipin.sym} -1400 280 0 0 {name=p8 lab=xp}
C {ipin.sym} -1400 320 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -1400 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -1400 400 0 0 {name=p11 lab=vbcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M5 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=lM5_d lab=do}
C {lab_pin.sym} -20 -700 0 1 {name=lM5_g lab=do}
C {lab_pin.sym} 20 -730 0 0 {name=lM5_s lab=vdd}
C {lab_pin.sym} 20 -700 0 0 {name=lM5_b lab=vdd}
T {M5: PMOS diode, output side: sums M1a + M2a (2u = 1.06 uA at balance, unit u = 0.53125 uA); L 4: its V_SD differs from M7's by up to 0.5 V over the corners, and L 4 keeps that under 1.5% of mirror ratio while its node stays a pole above 4 f_u,CM || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 1.07 uA, gm/ID 8.6, gm/gds 298, |V_DS| 0.551 V, |V_DS,sat| 0.207 V} -60 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M6 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=lM6_d lab=dr}
C {lab_pin.sym} 380 -700 0 1 {name=lM6_g lab=dr}
C {lab_pin.sym} 420 -730 0 0 {name=lM6_s lab=vdd}
C {lab_pin.sym} 420 -700 0 0 {name=lM6_b lab=vdd}
T {M6: PMOS diode, vocm side: load of M1b + M2b, as M5, so both sides of each pair see the same V_DS || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 1.07 uA, gm/ID 8.6, gm/gds 298, |V_DS| 0.551 V, |V_DS,sat| 0.207 V} 340 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -700 0 0 {name=M7 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -670 0 0 {name=lM7_d lab=k}
C {lab_pin.sym} -420 -700 0 1 {name=lM7_g lab=do}
C {lab_pin.sym} -380 -730 0 0 {name=lM7_s lab=vdd}
C {lab_pin.sym} -380 -700 0 0 {name=lM7_b lab=vdd}
T {M7: PMOS mirror of M5, 2:1 (4 fingers of M5's): 4u = 2.1 uA into the control stack (DR22: M8 at about 2 uA; 2:1 rather than 1:1 keeps the CMFB inside its 5 uA budget) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 8.6, gm/gds 283, |V_DS| 0.531 V, |V_DS,sat| 0.207 V} -460 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lM1a_d lab=do}
C {lab_pin.sym} -20 -400 0 1 {name=lM1a_g lab=outp}
C {lab_pin.sym} 20 -370 0 0 {name=lM1a_s lab=s1a}
C {lab_pin.sym} 20 -400 0 0 {name=lM1a_b lab=vss}
T {M1a: pair 1, output side (gate outp): 2 x 1 um, L 2 (long L: low offset, weak inversion; each pair device gives 0.95 mV of cm_track_mc per sigma of its V_T, scratch .op sensitivity, tt, 2026-12-25; 4 fingers raised G_cm and f_u,CM and took p2_ratio from 2.23 to 2.07 at tt, scratch cm_loop run, so 2 stay) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30, |V_DS| 0.341 V, |V_DS,sat| 0.120 V} -60 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M1b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lM1b_d lab=dr}
C {lab_pin.sym} 380 -400 0 1 {name=lM1b_g lab=vocm}
C {lab_pin.sym} 420 -370 0 0 {name=lM1b_s lab=s1b}
C {lab_pin.sym} 420 -400 0 0 {name=lM1b_b lab=vss}
T {M1b: pair 1, reference side (gate vocm): as M1a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30, |V_DS| 0.341 V, |V_DS,sat| 0.120 V} 340 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M2a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lM2a_d lab=do}
C {lab_pin.sym} 780 -400 0 1 {name=lM2a_g lab=outn}
C {lab_pin.sym} 820 -370 0 0 {name=lM2a_s lab=s2a}
C {lab_pin.sym} 820 -400 0 0 {name=lM2a_b lab=vss}
T {M2a: pair 2, output side (gate outn): as M1a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30, |V_DS| 0.341 V, |V_DS,sat| 0.120 V} 740 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M2b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=lM2b_d lab=dr}
C {lab_pin.sym} 1180 -400 0 1 {name=lM2b_g lab=vocm}
C {lab_pin.sym} 1220 -370 0 0 {name=lM2b_s lab=s2b}
C {lab_pin.sym} 1220 -400 0 0 {name=lM2b_b lab=vss}
T {M2b: pair 2, reference side (gate vocm): as M1a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30, |V_DS| 0.341 V, |V_DS,sat| 0.120 V} 1140 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 -220 0 0 {name=R1 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 200 -250 0 0 {name=lR1_p lab=s1a}
C {lab_pin.sym} 200 -190 0 0 {name=lR1_n lab=s1b}
T {R1: degeneration of pair 1: rppd 0.5 x 18 um x 16 segments, about 150 kOhm: V_d = 2/(gm/ID) + I_h R = 0.09 + 0.08 V, so G_cm = I_split / V_d is about 25 uS at tt (300 kOhm gave 16 uS) while each pair stays linear over +-0.15 V (cm_loop lf_drop_db)} 140 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 -220 0 0 {name=R2 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
C {lab_pin.sym} 1000 -250 0 0 {name=lR2_p lab=s2a}
C {lab_pin.sym} 1000 -190 0 0 {name=lR2_n lab=s2b}
T {R2: degeneration of pair 2: as R1} 940 -170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M3a l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=lM3a_d lab=s1a}
C {lab_pin.sym} -20 -50 0 1 {name=lM3a_g lab=vbl}
C {lab_pin.sym} 20 -20 0 0 {name=lM3a_s lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=lM3a_b lab=vss}
T {M3a: half-tail of pair 1 (u), gate vbl: 0.5 x 16 um, strong inversion (gm/ID about 8): its V_GS exceeds V_S of the pair by 0.1 V or more at every corner, so that its reference MEG can sit at the same V_DS (below) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0, gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} -60 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M3b l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=lM3b_d lab=s1b}
C {lab_pin.sym} 380 -50 0 1 {name=lM3b_g lab=vbl}
C {lab_pin.sym} 420 -20 0 0 {name=lM3b_s lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=lM3b_b lab=vss}
T {M3b: half-tail, as M3a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0, gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 340 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M4a l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=lM4a_d lab=s2a}
C {lab_pin.sym} 780 -50 0 1 {name=lM4a_g lab=vbl}
C {lab_pin.sym} 820 -20 0 0 {name=lM4a_s lab=vss}
C {lab_pin.sym} 820 -50 0 0 {name=lM4a_b lab=vss}
T {M4a: half-tail, as M3a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0, gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 740 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=M4b l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=lM4b_d lab=s2b}
C {lab_pin.sym} 1180 -50 0 1 {name=lM4b_g lab=vbl}
C {lab_pin.sym} 1220 -20 0 0 {name=lM4b_s lab=vss}
C {lab_pin.sym} 1220 -50 0 0 {name=lM4b_b lab=vss}
T {M4b: half-tail, as M3a || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0, gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 1140 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MLR l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 0 {name=lMLR_d lab=lr1}
C {lab_pin.sym} 1580 -700 0 1 {name=lMLR_g lab=vbp}
C {lab_pin.sym} 1620 -730 0 0 {name=lMLR_s lab=vdd}
C {lab_pin.sym} 1620 -700 0 0 {name=lMLR_b lab=vdd}
T {MLR, MLR2, MLR3: a stack of three, each 3 fingers of the OTA's PMOS load (1.5 x 4 um since issue 6 session 3, was 0.75 x 2 um: the load's finger, so MLR follows M7; gate vbp, common bulk vdd): 9 load fingers, 54 um2, at one finger's W/L (a series stack with a common bulk is one long channel), so that the stack carries one finger's current. Issue 6 cm part 2: one finger (1.5 um2) was the largest mismatch term of cm_track_mc, 3.4 mV per sigma of its V_T (scratch .op sensitivity, hold, tt, 2026-12-25); the op figures beside it are from the single finger of that round. Issue 6 session 3: the stack's three devices were 1.03, 0.59 and 0.48 mV of held-CM sigma (issue 6 session 3 budget: scratch sensitivity of the output CM to each device's V_T, W and L on the extracted core, tt, 2026-12-25; design notes S1), about half with the new finger. One load finger the load's current per finger, I_M9 / 8 = u, because vbp comes from the replica half-circuit in bias (DR23). The CMFB's currents then follow the tail, so the balance I_split = 2 I_load - I_M9 holds at any absolute tail current || op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch operating-point run on the schematic, issue 6 session 3, 2026-12-25), the stack's upper device MLR3 (in the stack MLR and MLR2 work at V_DS 31 and 43 mV by design): ID 0.54 uA, gm/ID 15.1, gm/gds 40, |V_DS| 0.155 V, |V_DS,sat| 0.140 V} 1540 -650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -700 0 0 {name=MLR2 l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -670 0 0 {name=lMLR2_d lab=lr2}
C {lab_pin.sym} 1830 -700 0 1 {name=lMLR2_g lab=vbp}
C {lab_pin.sym} 1870 -730 0 0 {name=lMLR2_s lab=lr1}
C {lab_pin.sym} 1870 -700 0 0 {name=lMLR2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MLR3 l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 0 {name=lMLR3_d lab=lr}
C {lab_pin.sym} 2080 -700 0 1 {name=lMLR3_g lab=vbp}
C {lab_pin.sym} 2120 -730 0 0 {name=lMLR3_s lab=lr2}
C {lab_pin.sym} 2120 -700 0 0 {name=lMLR3_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=MLRC l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -420 0 0 {name=lMLRC_d lab=vbl}
C {lab_pin.sym} 1580 -450 0 1 {name=lMLRC_g lab=vbcp}
C {lab_pin.sym} 1620 -480 0 0 {name=lMLRC_s lab=lr}
C {lab_pin.sym} 1620 -450 0 0 {name=lMLRC_b lab=vdd}
T {MLRC: one finger of the OTA's PMOS cascode (gate vbcp): MLR works at the load's V_SD || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 20.5, gm/gds 135, |V_DS| 0.456 V, |V_DS,sat| 0.123 V} 1540 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MEP l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=lMEP_d lab=vbl}
C {lab_pin.sym} 1580 -200 0 1 {name=lMEP_g lab=vocm}
C {lab_pin.sym} 1620 -170 0 0 {name=lMEP_s lab=e}
C {lab_pin.sym} 1620 -200 0 0 {name=lMEP_b lab=vss}
T {MEP: copy of one CMFB pair device at its current (u on 2 fingers), gate vocm: e = vocm - V_GS(pair) = the half-tails' V_DS at balance, at every corner and vocm (cascode of MEG) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 21.6, gm/gds 26, |V_DS| 0.211 V, |V_DS,sat| 0.121 V} 1540 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=MEG l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=lMEG_d lab=e}
C {lab_pin.sym} 1580 50 0 1 {name=lMEG_g lab=vbl}
C {lab_pin.sym} 1620 80 0 0 {name=lMEG_s lab=eg}
C {lab_pin.sym} 1620 50 0 0 {name=lMEG_b lab=vss}
T {MEG, MEG2: a stack of two, each 2 fingers of a half-tail (0.5 x 16 um, gate vbl, common bulk vss): 4 fingers, 32 um2, at one half-tail's W/L. Issue 6 cm part 2: the single finger gave 1.6 mV of cm_track_mc per sigma of its V_T (scratch .op sensitivity, hold, tt, 2026-12-25); the op figures beside it are from the single finger. Half-tail reference: one half-tail (u) at the half-tails' own V_DS; vbl is the half-tails' gate. Was the bias cell's vbcm diode at V_DS = V_GS: 2-7% of half-tail current over the corners (scratch op runs 2026-12-25) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 6.0, gm/gds 23, |V_DS| 0.304 V, |V_DS,sat| 0.285 V} 1540 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 50 0 0 {name=MEG2 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 20 0 0 {name=lMEG2_d lab=eg}
C {lab_pin.sym} 1830 50 0 1 {name=lMEG2_g lab=vbl}
C {lab_pin.sym} 1870 80 0 0 {name=lMEG2_s lab=vss}
C {lab_pin.sym} 1870 50 0 0 {name=lMEG2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M8 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=lM8_d lab=d8}
C {lab_pin.sym} -420 300 0 1 {name=lM8_g lab=ctl_o}
C {lab_pin.sym} -380 330 0 0 {name=lM8_s lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=lM8_b lab=vss}
T {M8: control device: 8 fingers of the split tail's 1 x 4 um (M10 + M11 have 16): split-to-M8 ratio 2 at 4u = 2.1 uA (DR22); 32 um2. Its drain d8 is held at the tail node's voltage by MC8 and MC8B, so that M8 and the split tail see the same V_DS in track and in hold (DR21) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 17.8, gm/gds 34, |V_DS| 0.202 V, |V_DS,sat| 0.132 V} -460 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=MC8 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 0 {name=lMC8_d lab=c8}
C {lab_pin.sym} -420 50 0 1 {name=lMC8_g lab=xp}
C {lab_pin.sym} -380 80 0 0 {name=lMC8_s lab=d8}
C {lab_pin.sym} -380 50 0 0 {name=lMC8_b lab=vss}
T {MC8: copy of the OTA input device at its current per finger (one finger at 4u, as M1's), gate xp: d8 = x - V_GS(in) = the tail node V_S, in track and hold (x differs from its CM by the OTA's input only) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 14.3, gm/gds 10, |V_DS| 0.172 V, |V_DS,sat| 0.153 V} -460 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MC8B l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=lMC8B_d lab=k}
C {lab_pin.sym} -420 -200 0 1 {name=lMC8B_g lab=vbcn}
C {lab_pin.sym} -380 -170 0 0 {name=lMC8B_s lab=c8}
C {lab_pin.sym} -380 -200 0 0 {name=lMC8B_b lab=vss}
T {MC8B: copy of the OTA's NMOS cascode at its current per finger (8 fingers at 0.5u), gate vbcn: c8 = vbcn - V_GS(cascode) = dref, so MC8 sees the input device's V_DS (its DIBL moved d8 by 22 mV without it: scratch op run, ss_cold, 2026-12-25) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA, gm/ID 29.2, gm/gds 18, |V_DS| 0.295 V, |V_DS,sat| 0.112 V} -460 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MSF l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 0 {name=lMSF_d lab=vdd}
C {lab_pin.sym} -820 -200 0 1 {name=lMSF_g lab=k}
C {lab_pin.sym} -780 -170 0 0 {name=lMSF_s lab=ctl_o}
C {lab_pin.sym} -780 -200 0 0 {name=lMSF_b lab=vss}
T {MSF: source follower closing the control loop from k to ctl_o: M8 cannot be a plain diode at V_DS = V_S, since V_GS(ctl) < V_S at ff_hot. 0.5 x 4 um at u: V_GS 0.3-0.45 V keeps k high enough for MC8B and low enough for M7 at every corner || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 11.1, gm/gds 72, |V_DS| 0.924 V, |V_DS,sat| 0.173 V} -860 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 50 0 0 {name=MSB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 20 0 0 {name=lMSB_d lab=ctl_o}
C {lab_pin.sym} -820 50 0 1 {name=lMSB_g lab=vbcm}
C {lab_pin.sym} -780 80 0 0 {name=lMSB_s lab=vss}
C {lab_pin.sym} -780 50 0 0 {name=lMSB_b lab=vss}
T {MSB: sink of MSF: a copy of the bias cell's vbcm reference (u) || op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 17.8, gm/gds 30, |V_DS| 0.276 V, |V_DS,sat| 0.131 V} -860 100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -800 300 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 270 0 0 {name=lCC_p lab=k}
C {lab_pin.sym} -800 330 0 0 {name=lCC_n lab=ctl_o}
T {CC: compensation of the local loop ctl_o -> M8 -> k -> MSF -> ctl_o: cap_cmim 14 um square, about 0.3 pF across MSF, so that above the follower's pole the stack acts as a plain diode (local loop phase margin 21 deg without it, about 100 deg with 0.2-0.5 pF: scratch ac runs, tt/ss_cold/ff_hot, 2026-12-25)} -860 350 0 0 0.18 0.18 {}
T {cmfb: two degenerated long-L NMOS pairs (outp vs vocm, outn vs vocm), PMOS diode loads, one mirror into the control stack (DR1, DR2, DR20-DR22)} -500 -1300 0 0 0.22 0.22 {}
T {Sign: output CM up -> output-side current (M1a + M2a, diode M5) up -> M7 current up -> k and ctl_o up -> split tail current up -> output CM down.} -500 -1260 0 0 0.22 0.22 {}
T {Held CM = ratio accuracy (DR20): the balance needs I_split = 2 I_load - I_M9 = I_M9 (vbp from the replica); M8 delivers I_split = 2 I_M8 = 4 (M7/M5) I_hs and I_hs = I_load / 8 (MLR):} -500 -1220 0 0 0.22 0.22 {}
T {each ratio is a copy at the same current density and V_DS: split tail vs M8 (d8 = V_S through MC8, MC8B), M7 vs M5, half tails vs MEG (e = V_S of the pairs through MEP).} -500 -1180 0 0 0.22 0.22 {}
T {Budget: 4 half-tails x u + reference u + M8 4u + follower u = 10u = 5.3 uA at tt.} -500 -1140 0 0 0.22 0.22 {}
T {Poles of the CM loop besides the dominant output pole: do (M5 diode) and the control stack (ctl_o, closed through MSF and CC); cm_loop prints the least.} -500 -1100 0 0 0.22 0.22 {}
