v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 50 0 0 {name=p3 lab=xp}
C {ipin.sym} 1280 50 0 1 {name=p4 lab=xn}
C {opin.sym} 120 -325 0 0 {name=p5 lab=outp}
C {opin.sym} 1040 -325 0 1 {name=p6 lab=outn}
C {ipin.sym} -1100 180 0 0 {name=p7 lab=vbn}
C {ipin.sym} -1100 220 0 0 {name=p8 lab=vbcn}
C {ipin.sym} -1100 260 0 0 {name=p9 lab=vbcp}
C {ipin.sym} -1100 300 0 0 {name=p10 lab=vbp}
C {ipin.sym} -1100 340 0 0 {name=p11 lab=ctl_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M7 l=4u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -700 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -760 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 60 -700 0 1 {name=l4 lab=vdd}
T {M7 PMOS load (p): 8 x 1.5 um, L 4 (was 8 x 0.75 um, L 2): the
same W/L, current and gm/ID about 10 (strong-ish inversion: less
noise and mirror mismatch than weak inversion) on four times the
gate area, because each load against its replica MRL (bias) was
1.26 mV of held-CM sigma (issue 6 session 3 budget: scratch
sensitivity of the output CM to each device's V_T, W and L on
the extracted core, tt, 2026-12-25; design notes S1), about 0.63
mV now; 8 fingers = 8 x the vbp reference finger (MRL in bias,
the CMFB's MLR stack and the boost tails M14, M19 copy the same
finger) || op (tt, track state of the cm_track deck with the
bias cell at the nominal code; scratch operating-point run on
the schematic, issue 6 session 3, 2026-12-25): ID 4.26 uA, gm/ID
10.0, gm/gds 52, |V_DS| 0.228 V, |V_DS,sat| 0.185 V} 130 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 1 {name=M8 l=4u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -700 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 1140 -760 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1100 -700 0 0 {name=l8 lab=vdd}
T {M8 PMOS load (n): as M7 || op (tt, track state of the cm_track
deck with the bias cell at the nominal code; scratch
operating-point run on the schematic, issue 6 session 3,
2026-12-25): ID 4.26 uA, gm/ID 10.0, gm/gds 52, |V_DS| 0.228 V,
|V_DS,sat| 0.185 V} 607 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M5 l=0.5u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -450 0 0 {name=l10 lab=vbcp}
C {lab_pin.sym} 60 -450 0 1 {name=l12 lab=vdd}
T {M5 PMOS cascode (p): 8 x 1.5 um, L 0.5: weak inversion (small
V_DS,sat); its gm/gds (op below) makes the PMOS side's R_out
some 25 times the NMOS side's, so the gain is set by M1 and M3
|| op (tt, ota_ac DC state with the bias cell at the nominal
code; scratch operating-point run of the ota_ac deck,
2026-12-25): ID 4.28 uA, gm/ID 20.4, gm/gds 110, |V_DS| 0.372 V,
|V_DS,sat| 0.123 V} 130 -495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -450 0 1 {name=M6 l=0.5u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l14 lab=vbcp}
C {lab_pin.sym} 1100 -450 0 0 {name=l16 lab=vdd}
T {M6 PMOS cascode (n): as M5 || op (tt, ota_ac DC state with the
bias cell at the nominal code; scratch operating-point run of
the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 20.4, gm/gds
110, |V_DS| 0.372 V, |V_DS,sat| 0.123 V} 607 -495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -200 0 1 {name=l20 lab=vss}
T {M3 NMOS cascode (p), gate gcp from the boost amplifier M14-M18:
16 x 2 um, L 0.5: deep weak inversion for the least V_DS,sat
(the window at out = 0.43 V); L 0.5 keeps its gate capacitance
small so the boost loop stays fast (the gain now comes from the
boost, not from L) || op (tt, ota_ac DC state with the bias cell
at the nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 4.28 uA, gm/ID 29.1, gm/gds 16, |V_DS|
0.226 V, |V_DS,sat| 0.112 V} 130 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 1 {name=M4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -200 0 0 {name=l24 lab=vss}
T {M4 NMOS cascode (n), gate gcn from the boost amplifier M19-M23:
as M3 || op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac deck,
2026-12-25): ID 4.28 uA, gm/ID 29.1, gm/gds 16, |V_DS| 0.226 V,
|V_DS,sat| 0.112 V} 607 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 l=0.2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 50 0 1 {name=l28 lab=vss}
T {M1 input (gate xp, drain to outp): 2 x 0.4 um, L 0.2 (was L
0.13): past the kit's reverse-short-channel peak at 0.13, V_th
is lower, which lifts the tail node by about 60 mV to 0.139 V at
ss_cold, so the tail leaves triode there (DR13: the hold's
second CM path), and 0.267 V at ff_hot (ota_ac runs,
2026-12-25). 4 fingers (0.173 V at ss_cold) crushed the NMOS
cascode at full scale at ff_hot: gain_err 0.79% (signoff sim
gain, ff_hot, 2026-12-25) || op (tt, ota_ac DC state with the
bias cell at the nominal code; scratch operating-point run of
the ota_ac deck, 2026-12-25): ID 4.28 uA, gm/ID 14.3, gm/gds 10,
|V_DS| 0.172 V, |V_DS,sat| 0.153 V} 130 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 50 0 1 {name=M2 l=0.2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 50 0 0 {name=l32 lab=vss}
T {M2 input (gate xn, drain to outn): as M1 || op (tt, ota_ac DC
state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 4.28 uA,
gm/ID 14.3, gm/gds 10, |V_DS| 0.172 V, |V_DS,sat| 0.153 V} 607 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M9 l=8u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 580 360 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vss}
T {M9 main tail: 16 x 1 um, L 8 (was L 4, and L 1 before that): W
kept, so each split tail device stays at half its width; L 8
with its copies (M13; MA2, MRT in bias) doubles the area and
lowers gm/ID (14.3, was 17.8), so M9's current mismatch against
the replica tail MRT falls from 0.85% to about 0.5% sigma (M9
and MRT were 1.6 mV of held-CM sigma each, issue 6 session 3
budget: scratch sensitivity of the output CM to each device's
V_T, W and L on the extracted core, tt, 2026-12-25; design notes
S1). gain_err 0.154% at ff_hot with it (signoff sim gain
--corner ff_hot --schematic, 2026-12-25; an earlier round's
1.11% at L 8 was on a core whose dref follower M12 has changed
since). Moderate inversion, V_DS,sat about 0.15 V under V_S;
long L keeps g_ds low (the hold's second CM path, DR13); 16
fingers = 16/10 of the vbn reference MA2 (bias), the replica's
tail MRT has the same 16 fingers || op (tt, track state of the
cm_track deck with the bias cell at the nominal code; scratch
operating-point run on the schematic, issue 6 session 3,
2026-12-25): ID 4.26 uA, gm/ID 14.3, gm/gds 38, |V_DS| 0.200 V,
|V_DS,sat| 0.150 V} 369 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M10 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 300 0 0 {name=l38 lab=ctl_i}
C {lab_pin.sym} 220 360 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l40 lab=vss}
T {M10 split tail: W/2 of M9 (8 x 1 um, L 4: its gate area and M8's
load the ctl node, the CM loop's second pole; at L 8 the least
CM phase margin fell to 50.7 deg at tt and 41.0 deg at ff_hot,
signoff sim cm_loop, schematic, 2026-12-25), gate ctl_i; the CM
loop sets M10 + M11 to about half the tail. Half width keeps the
ctl node's capacitance low (CM loop's second pole); the control
device M8 (cmfb) has 8 fingers of the same 1 x 4 um || op (tt,
ota_ac DC state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 2.14 uA,
gm/ID 17.8, gm/gds 34, |V_DS| 0.202 V, |V_DS,sat| 0.132 V} -280 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 1 {name=M11 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l42 lab=ctl_i}
C {lab_pin.sym} 940 360 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l44 lab=vss}
T {M11 split tail: as M10 (two halves for the common-centroid array
with M1, M2, M9) || op (tt, ota_ac DC state with the bias cell
at the nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 2.14 uA, gm/ID 17.8, gm/gds 34, |V_DS|
0.202 V, |V_DS,sat| 0.132 V} 1018 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -480 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -540 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -860 -480 0 0 {name=l46 lab=vbcn}
C {lab_pin.sym} -740 -480 0 1 {name=l48 lab=vss}
T {M12 dref follower (1 um, L 2; was one finger of M3, 2 um, L
0.5), gate vbcn: dref = vbcn - V_GS(M12). At 0.58 uA/sq (M3:
0.07) V_GS is higher and falls less with temperature, so dref
sits 32 mV (tt, ff_hot) and 19 mV (ss_cold) under the level vbcn
alone put on M3's source: the input's drain is placed to share
the stack's shortfall with the cascode at the 0.43 V output
(design-notes, issue 6, headroom note 13; the bias replica's MRC
still sits at the old level) || op (tt, hold at vocm 0.58 V,
outp 0.43 V; scratch operating-point run of the headroom deck,
2026-12-25): ID 0.29 uA, |V_DS| 0.843 V, |V_DS,sat| 0.118 V} -1380 -391 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 -200 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} -780 -140 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -740 -200 0 1 {name=l52 lab=vss}
T {M13 sink of M12: one finger of the main tail M9 (1 um, L 8, gate
vbn), about M3's current per finger || op (tt, track state of
the cm_track deck with the bias cell at the nominal code;
scratch operating-point run on the schematic, issue 6 session 3,
2026-12-25): ID 0.28 uA, gm/ID 14.1, gm/gds 49, |V_DS| 0.364 V,
|V_DS,sat| 0.150 V} -1380 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -700 0 0 {name=M14 l=4u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -700 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} -380 -760 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -340 -700 0 1 {name=l56 lab=vdd}
T {M14 tail of boost amplifier p: half a finger of the PMOS load
(0.75 um, L 4, gate vbp; follows the load's finger, issue 6
session 3), about 0.28 uA: its loop stays well above the GBW ||
op (tt, track state of the cm_track deck with the bias cell at
the nominal code; scratch operating-point run on the schematic,
issue 6 session 3, 2026-12-25): ID 0.29 uA, gm/ID 10.0, gm/gds
261, |V_DS| 0.444 V, |V_DS,sat| 0.185 V} -1380 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 1 {name=M15 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -450 0 0 {name=l60 lab=vdd}
T {M15 boost p, sense input (gate dp): PMOS, so that an input at
0.3 V and an output at M3's gate both fit; 2 x 1 um, L 0.5, weak
inversion. dp up -> M15 current down -> gcp down -> dp down:
negative feedback || op (tt, ota_ac DC state with the bias cell
at the nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 0.18 uA, gm/ID 26.6, gm/gds 49, |V_DS|
0.130 V, |V_DS,sat| 0.111 V} -1380 -508 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -450 0 0 {name=M16 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -450 0 1 {name=l64 lab=vdd}
T {M16 boost p, reference input (gate dref): as M15 || op (tt,
ota_ac DC state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA,
gm/ID 28.7, gm/gds 351, |V_DS| 0.559 V, |V_DS,sat| 0.109 V} -1380 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -120 0 1 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -60 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -560 -120 0 0 {name=l68 lab=vss}
T {M17 boost p, NMOS mirror diode: 1 um, L 1 || op (tt, ota_ac DC
state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA,
gm/ID 27.5, gm/gds 24, |V_DS| 0.219 V, |V_DS,sat| 0.111 V} -1380 -168 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -120 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -60 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -280 -120 0 1 {name=l72 lab=vss}
T {M18 boost p, NMOS mirror output into gcp: as M17 || op (tt,
ota_ac DC state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA,
gm/ID 26.7, gm/gds 41, |V_DS| 0.648 V, |V_DS,sat| 0.111 V} -1380 -96 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -700 0 1 {name=M19 l=4u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -700 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 1540 -760 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1500 -700 0 0 {name=l76 lab=vdd}
T {M19 tail of boost amplifier n: as M14 || op (tt, track state of
the cm_track deck with the bias cell at the nominal code;
scratch operating-point run on the schematic, issue 6 session 3,
2026-12-25): ID 0.29 uA, gm/ID 10.0, gm/gds 261, |V_DS| 0.444 V,
|V_DS,sat| 0.185 V} 2117 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -450 0 0 {name=M20 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l80 lab=vdd}
T {M20 boost n, sense input (gate dn): as M15 || op (tt, ota_ac DC
state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA,
gm/ID 26.6, gm/gds 49, |V_DS| 0.130 V, |V_DS,sat| 0.111 V} 2117 -508 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 1 {name=M21 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -450 0 1 {name=l82 lab=dref}
C {lab_pin.sym} 1640 -450 0 0 {name=l84 lab=vdd}
T {M21 boost n, reference input (gate dref): as M16 || op (tt,
ota_ac DC state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA,
gm/ID 28.7, gm/gds 351, |V_DS| 0.559 V, |V_DS,sat| 0.109 V} 2117 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -120 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -60 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 -120 0 1 {name=l88 lab=vss}
T {M22 boost n, NMOS mirror diode: as M17 || op (tt, ota_ac DC
state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.12 uA,
gm/ID 27.5, gm/gds 24, |V_DS| 0.219 V, |V_DS,sat| 0.111 V} 2117 -168 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 1 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -60 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1440 -120 0 0 {name=l92 lab=vss}
T {M23 boost n, NMOS mirror output into gcn: as M18 || op (tt,
ota_ac DC state with the bias cell at the nominal code; scratch
operating-point run of the ota_ac deck, 2026-12-25): ID 0.18 uA,
gm/ID 26.7, gm/gds 41, |V_DS| 0.648 V, |V_DS,sat| 0.111 V} 2117 -96 0 0 0.18 0.18 {}
T {ota: NMOS-input telescopic cascode OTA with PMOS cascode loads and a split tail (railtrim-sampler core)} -1380 -1060 0 0 0.22 0.22 {}
T {Sign: the device with gate xp drains (through M3) into outp, so outp - outn = -A (xp - xn).} -1380 -1020 0 0 0.22 0.22 {}
T {Unit current u = 0.53125 uA: tail 16u = 8.5 uA (M9 8u from vbn, M10 + M11 8u from ctl_i at balance), 8u per side.} -1380 -980 0 0 0.22 0.22 {}
T {Headroom (DR3): x at vicm = 0.7 V; V_S = 0.7 - V_GS(M1) must exceed V_DS,sat of the tail, and V_S + V_DS(M1) + V_DS,sat(M3) <= 0.43 V.} -1380 -940 0 0 0.22 0.22 {}
T {Gain boost: at that V_DS the L 0.13 input pair has gm/gds of about 9 and a plain NMOS cascode gave 49.8 dB (tt, ota_ac, 2026-12-25; 56 needed).} -1380 -900 0 0 0.22 0.22 {}
T {Each NMOS cascode's gate is driven by a one-stage PMOS-input amplifier that holds its source at dref = vbcn - V_GS(M12) (M12 at L 2: 19-32 mV under the level vbcn alone sets; headroom note 13).} -1380 -860 0 0 0.22 0.22 {}
T {Boost currents: M14 + M19 + M13, about 0.8 uA.} -1380 -820 0 0 0.22 0.22 {}

N 20 -670 20 -600 {lab=pp}
N 1140 -670 1140 -600 {lab=pn}
N 20 -600 20 -480 {lab=pp}
N 1140 -600 1140 -480 {lab=pn}
N 20 -420 20 -325 {lab=outp}
N 1140 -420 1140 -325 {lab=outn}
N 20 -325 20 -230 {lab=outp}
N 1140 -325 1140 -230 {lab=outn}
N 20 -325 120 -325 {lab=outp}
N 1140 -325 1040 -325 {lab=outn}
N 20 -170 20 -75 {lab=dp}
N 1140 -170 1140 -75 {lab=dn}
N 20 -75 20 20 {lab=dp}
N 1140 -75 1140 20 {lab=dn}
N 20 -75 -160 -75 {lab=dp}
N -160 -75 -160 -450 {lab=dp}
N -160 -450 -280 -450 {lab=dp}
N 1140 -75 1320 -75 {lab=dn}
N 1320 -75 1320 -450 {lab=dn}
N 1320 -450 1440 -450 {lab=dn}
N -320 -420 -320 -200 {lab=gcp}
N 1480 -420 1480 -200 {lab=gcn}
N -320 -200 -320 -150 {lab=gcp}
N 1480 -200 1480 -150 {lab=gcn}
N -320 -200 -20 -200 {lab=gcp}
N 1480 -200 1180 -200 {lab=gcn}
N -380 -670 -380 -560 {lab=sap}
N 1540 -670 1540 -560 {lab=san}
N -520 -560 -380 -560 {lab=sap}
N 1680 -560 1540 -560 {lab=san}
N -380 -560 -320 -560 {lab=sap}
N 1540 -560 1480 -560 {lab=san}
N -520 -560 -520 -480 {lab=sap}
N 1680 -560 1680 -480 {lab=san}
N -320 -560 -320 -480 {lab=sap}
N 1480 -560 1480 -480 {lab=san}
N -520 -420 -520 -180 {lab=dmp}
N 1680 -420 1680 -180 {lab=dmn}
N -520 -180 -520 -150 {lab=dmp}
N 1680 -180 1680 -150 {lab=dmn}
N -520 -180 -400 -180 {lab=dmp}
N 1680 -180 1560 -180 {lab=dmn}
N -400 -180 -400 -120 {lab=dmp}
N 1560 -180 1560 -120 {lab=dmn}
N -480 -120 -400 -120 {lab=dmp}
N 1640 -120 1560 -120 {lab=dmn}
N -400 -120 -360 -120 {lab=dmp}
N 1560 -120 1520 -120 {lab=dmn}
N -120 50 -20 50 {lab=xp}
N 1280 50 1180 50 {lab=xn}
N -780 -450 -560 -450 {lab=dref}
N -780 -450 -780 -330 {lab=dref}
N -780 -330 -780 -230 {lab=dref}
N 20 80 20 200 {lab=tail}
N 1140 80 1140 200 {lab=tail}
N 20 200 220 200 {lab=tail}
N 220 200 580 200 {lab=tail}
N 580 200 940 200 {lab=tail}
N 940 200 1140 200 {lab=tail}
N 220 200 220 270 {lab=tail}
N 580 200 580 270 {lab=tail}
N 940 200 940 270 {lab=tail}
N -20.0 -700.0 -60.0 -700.0 {lab=vbp}
N 20.0 -730.0 20.0 -760.0 {lab=vdd}
N 20.0 -700.0 60.0 -700.0 {lab=vdd}
N 1180.0 -700.0 1220.0 -700.0 {lab=vbp}
N 1140.0 -730.0 1140.0 -760.0 {lab=vdd}
N 1140.0 -700.0 1100.0 -700.0 {lab=vdd}
N -20.0 -450.0 -60.0 -450.0 {lab=vbcp}
N 20.0 -450.0 60.0 -450.0 {lab=vdd}
N 1180.0 -450.0 1220.0 -450.0 {lab=vbcp}
N 1140.0 -450.0 1100.0 -450.0 {lab=vdd}
N 20.0 -200.0 60.0 -200.0 {lab=vss}
N 1140.0 -200.0 1100.0 -200.0 {lab=vss}
N 20.0 50.0 60.0 50.0 {lab=vss}
N 1140.0 50.0 1100.0 50.0 {lab=vss}
N 540.0 300.0 500.0 300.0 {lab=vbn}
N 580.0 330.0 580.0 360.0 {lab=vss}
N 580.0 300.0 620.0 300.0 {lab=vss}
N 180.0 300.0 140.0 300.0 {lab=ctl_i}
N 220.0 330.0 220.0 360.0 {lab=vss}
N 220.0 300.0 260.0 300.0 {lab=vss}
N 980.0 300.0 1020.0 300.0 {lab=ctl_i}
N 940.0 330.0 940.0 360.0 {lab=vss}
N 940.0 300.0 900.0 300.0 {lab=vss}
N -780.0 -510.0 -780.0 -540.0 {lab=vdd}
N -820.0 -480.0 -860.0 -480.0 {lab=vbcn}
N -780.0 -480.0 -740.0 -480.0 {lab=vss}
N -820.0 -200.0 -860.0 -200.0 {lab=vbn}
N -780.0 -170.0 -780.0 -140.0 {lab=vss}
N -780.0 -200.0 -740.0 -200.0 {lab=vss}
N -420.0 -700.0 -460.0 -700.0 {lab=vbp}
N -380.0 -730.0 -380.0 -760.0 {lab=vdd}
N -380.0 -700.0 -340.0 -700.0 {lab=vdd}
N -320.0 -450.0 -360.0 -450.0 {lab=vdd}
N -520.0 -450.0 -480.0 -450.0 {lab=vdd}
N -520.0 -90.0 -520.0 -60.0 {lab=vss}
N -520.0 -120.0 -560.0 -120.0 {lab=vss}
N -320.0 -90.0 -320.0 -60.0 {lab=vss}
N -320.0 -120.0 -280.0 -120.0 {lab=vss}
N 1580.0 -700.0 1620.0 -700.0 {lab=vbp}
N 1540.0 -730.0 1540.0 -760.0 {lab=vdd}
N 1540.0 -700.0 1500.0 -700.0 {lab=vdd}
N 1480.0 -450.0 1520.0 -450.0 {lab=vdd}
N 1720.0 -450.0 1800.0 -450.0 {lab=dref}
N 1680.0 -450.0 1640.0 -450.0 {lab=vdd}
N 1680.0 -90.0 1680.0 -60.0 {lab=vss}
N 1680.0 -120.0 1720.0 -120.0 {lab=vss}
N 1480.0 -90.0 1480.0 -60.0 {lab=vss}
N 1480.0 -120.0 1440.0 -120.0 {lab=vss}
C {lab_wire.sym} 20 -600 0 0 {name=w1 lab=pp}
C {lab_wire.sym} -160 -75 0 0 {name=w2 lab=dp}
C {lab_wire.sym} -320 -200 0 0 {name=w3 lab=gcp}
C {lab_wire.sym} -380 -560 0 0 {name=w4 lab=sap}
C {lab_wire.sym} -400 -180 0 0 {name=w5 lab=dmp}
C {lab_wire.sym} 1140 -600 0 1 {name=w6 lab=pn}
C {lab_wire.sym} 1320 -75 0 1 {name=w7 lab=dn}
C {lab_wire.sym} 1480 -200 0 1 {name=w8 lab=gcn}
C {lab_wire.sym} 1540 -560 0 1 {name=w9 lab=san}
C {lab_wire.sym} 1560 -180 0 1 {name=w10 lab=dmn}
C {lab_wire.sym} -780 -330 0 0 {name=w11 lab=dref}
C {lab_wire.sym} 580 200 0 0 {name=w12 lab=tail}
