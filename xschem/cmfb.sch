v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2100 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2100 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -2100 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -2100 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -2100 160 0 0 {name=p5 lab=vocm}
C {ipin.sym} -2100 200 0 0 {name=p6 lab=vbcm}
C {opin.sym} -2100 240 0 0 {name=p7 lab=ctl_o}
C {ipin.sym} -2100 280 0 0 {name=p8 lab=xp}
C {ipin.sym} -2100 320 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -2100 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -2100 400 0 0 {name=p11 lab=vbcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M5 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5: PMOS diode, output side: sums M1a + M2a (2u = 1.06 uA at balance,
unit u = 0.53125 uA); L 4: its V_SD differs from M7's by up to 0.5 V
over the corners, and L 4 keeps that under 1.5% of mirror ratio while
its node stays a pole above 4 f_u,CM
|| op (tt, ota_ac DC state with the bias cell at the nominal code;
scratch operating-point run of the ota_ac deck, 2026-12-25): ID 1.07
uA, gm/ID 8.6, gm/gds 298, |V_DS| 0.551 V, |V_DS,sat| 0.207 V} 100 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M6 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6: PMOS diode, vocm side: load of M1b + M2b, as M5, so both sides of
each pair see the same V_DS
|| op (tt, ota_ac DC state with the bias cell at the nominal code;
scratch operating-point run of the ota_ac deck, 2026-12-25): ID 1.07
uA, gm/ID 8.6, gm/gds 298, |V_DS| 0.551 V, |V_DS,sat| 0.207 V} 900 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -800 0 1 {name=M7 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7: PMOS mirror of M5, 2:1 (4 fingers of M5's): 4u = 2.1 uA
into the control stack (DR22: M8 at about 2 uA; 2:1 rather
than 1:1 keeps the CMFB inside its 5 uA budget)
|| op (tt, ota_ac DC state with the bias cell at the nominal
code; scratch operating-point run of the ota_ac deck,
2026-12-25): ID 2.14 uA, gm/ID 8.6, gm/gds 283, |V_DS| 0.531
V, |V_DS,sat| 0.207 V} -420 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1a: pair 1, output side (gate outp): 2 x 1 um, L 2
(long L: low offset, weak inversion; each pair device
gives 0.95 mV of cm_track_mc per sigma of its V_T,
scratch .op sensitivity, tt, 2026-12-25; 4 fingers
raised G_cm and f_u,CM and took p2_ratio from 2.23 to
2.07 at tt, scratch cm_loop run, so 2 stay)
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30,
|V_DS| 0.341 V, |V_DS,sat| 0.120 V} 100 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M1b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1b: pair 1, reference side (gate vocm): as M1a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30,
|V_DS| 0.341 V, |V_DS,sat| 0.120 V} 600 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M2a l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2a: pair 2, output side (gate outn): as M1a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30,
|V_DS| 0.341 V, |V_DS,sat| 0.120 V} 1700 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M2b l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2b: pair 2, reference side (gate vocm): as M1a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 0.54 uA, gm/ID 21.6, gm/gds 30,
|V_DS| 0.341 V, |V_DS,sat| 0.120 V} 1200 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 250 -220 0 0 {name=R1 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
T {R1: degeneration of pair 1: rppd 0.5 x 18 um x 16
segments, about 150 kOhm: V_d = 2/(gm/ID) + I_h R =
0.09 + 0.08 V, so G_cm = I_split / V_d is about 25 uS
at tt (300 kOhm gave 16 uS) while each pair stays
linear over +-0.15 V (cm_loop lf_drop_db)} 60 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1350 -220 0 0 {name=R2 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=15 m=1}
T {R2: degeneration of pair 2: as R1} 1160 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M3a l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3a: half-tail of pair 1 (u), gate vbl: 0.5 x 16
um, strong inversion (gm/ID about 8): its V_GS
exceeds V_S of the pair by 0.1 V or more at every
corner, so that its reference MEG can sit at the
same V_DS (below)
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the
ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0,
gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 100 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M3b l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3b: half-tail, as M3a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the
ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0,
gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 600 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M4a l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4a: half-tail, as M3a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the
ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0,
gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 1700 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M4b l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4b: half-tail, as M3a
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the
ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 6.0,
gm/gds 25, |V_DS| 0.308 V, |V_DS,sat| 0.285 V} 1200 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=MLR l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLR, MLR2, MLR3: a stack of three, each 3 fingers of the OTA's PMOS load (1.5 x 4 um since
issue 6 session 3, was 0.75 x 2 um: the load's finger, so MLR follows M7; gate vbp, common
bulk vdd): 9 load fingers, 54 um2, at one finger's W/L (a series stack with a common bulk
is one long channel), so that the stack carries one finger's current. Issue 6 cm part 2:
one finger (1.5 um2) was the largest mismatch term of cm_track_mc, 3.4 mV per sigma of its
V_T (scratch .op sensitivity, hold, tt, 2026-12-25); the op figures beside it are from the
single finger of that round. Issue 6 session 3: the stack's three devices were 1.03, 0.59
and 0.48 mV of held-CM sigma (issue 6 session 3 budget: scratch sensitivity of the output
CM to each device's V_T, W and L on the extracted core, tt, 2026-12-25; design notes S1),
about half with the new finger. One load finger the load's current per finger, I_M9 / 8 =
u, because vbp comes from the replica half-circuit in bias (DR23). The CMFB's currents
then follow the tail, so the balance I_split = 2 I_load - I_M9 holds at any absolute tail
current
|| op (tt, track state of the cm_track deck with the bias cell at the nominal code; scratch
operating-point run on the schematic, issue 6 session 3, 2026-12-25), the stack's upper
device MLR3 (in the stack MLR and MLR2 work at V_DS 31 and 43 mV by design): ID 0.54 uA,
gm/ID 15.1, gm/gds 40, |V_DS| 0.155 V, |V_DS,sat| 0.140 V} 2340 -1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -850 0 0 {name=MLR2 l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -700 0 0 {name=MLR3 l=4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -550 0 0 {name=MLRC l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLRC: one finger of the OTA's PMOS cascode (gate vbcp): MLR works at the load's V_SD
|| op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point
run of the ota_ac deck, 2026-12-25): ID 0.54 uA, gm/ID 20.5, gm/gds 135, |V_DS| 0.456 V,
|V_DS,sat| 0.123 V} 2340 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MEP l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MEP: copy of one CMFB pair device at its current (u on 2 fingers), gate vocm: e = vocm -
V_GS(pair) = the half-tails' V_DS at balance, at every corner and vocm (cascode of MEG)
|| op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point
run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 21.6, gm/gds 26, |V_DS| 0.211 V,
|V_DS,sat| 0.121 V} 2340 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MEG l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MEG, MEG2: a stack of two, each 2 fingers of a half-tail (0.5 x 16 um, gate vbl, common
bulk vss): 4 fingers, 32 um2, at one half-tail's W/L. Issue 6 cm part 2: the single finger
gave 1.6 mV of cm_track_mc per sigma of its V_T (scratch .op sensitivity, hold, tt,
2026-12-25); the op figures beside it are from the single finger. Half-tail reference: one
half-tail (u) at the half-tails' own V_DS; vbl is the half-tails' gate. Was the bias
cell's vbcm diode at V_DS = V_GS: 2-7% of half-tail current over the corners (scratch op
runs 2026-12-25)
|| op (tt, ota_ac DC state with the bias cell at the nominal code; scratch operating-point
run of the ota_ac deck, 2026-12-25): ID 0.53 uA, gm/ID 6.0, gm/gds 23, |V_DS| 0.304 V,
|V_DS,sat| 0.285 V} 2340 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MEG2 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -50 0 0 {name=M8 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8: control device: 8 fingers of the split tail's 1 x 4
um (M10 + M11 have 16): split-to-M8 ratio 2 at 4u = 2.1
uA (DR22); 32 um2. Its drain d8 is held at the tail
node's voltage by MC8 and MC8B, so that M8 and the
split tail see the same V_DS in track and in hold
(DR21)
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 2.14 uA, gm/ID 17.8, gm/gds 34,
|V_DS| 0.202 V, |V_DS,sat| 0.132 V} -420 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -250 0 0 {name=MC8 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MC8: copy of the OTA input device at its current per
finger (one finger at 4u, as M1's), gate xp: d8 = x -
V_GS(in) = the tail node V_S, in track and hold (x
differs from its CM by the OTA's input only)
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 2.14 uA, gm/ID 14.3, gm/gds 10,
|V_DS| 0.172 V, |V_DS,sat| 0.153 V} -420 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -450 0 0 {name=MC8B l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MC8B: copy of the OTA's NMOS cascode at its current per
finger (8 fingers at 0.5u), gate vbcn: c8 = vbcn -
V_GS(cascode) = dref, so MC8 sees the input device's
V_DS (its DIBL moved d8 by 22 mV without it: scratch op
run, ss_cold, 2026-12-25)
|| op (tt, ota_ac DC state with the bias cell at the
nominal code; scratch operating-point run of the ota_ac
deck, 2026-12-25): ID 2.14 uA, gm/ID 29.2, gm/gds 18,
|V_DS| 0.295 V, |V_DS,sat| 0.112 V} -420 -480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -560 0 1 {name=MSF l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSF: source follower closing the control loop from k to ctl_o: M8
cannot be a plain diode at V_DS = V_S, since V_GS(ctl) < V_S at
ff_hot. 0.5 x 4 um at u: V_GS 0.3-0.45 V keeps k high enough for MC8B
and low enough for M7 at every corner
|| op (tt, ota_ac DC state with the bias cell at the nominal code;
scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53
uA, gm/ID 11.1, gm/gds 72, |V_DS| 0.924 V, |V_DS,sat| 0.173 V} -1700 -620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 100 0 1 {name=MSB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSB: sink of MSF: a copy of the bias cell's vbcm reference (u)
|| op (tt, ota_ac DC state with the bias cell at the nominal code;
scratch operating-point run of the ota_ac deck, 2026-12-25): ID 0.53
uA, gm/ID 17.8, gm/gds 30, |V_DS| 0.276 V, |V_DS,sat| 0.131 V} -1700 70 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -850 -450 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {CC: compensation of the local loop ctl_o ->
M8 -> k -> MSF -> ctl_o: cap_cmim 14 um
square, about 0.3 pF across MSF, so that
above the follower's pole the stack acts as a
plain diode (local loop phase margin 21 deg
without it, about 100 deg with 0.2-0.5 pF:
scratch ac runs, tt/ss_cold/ff_hot,
2026-12-25)} -840 -380 0 0 0.18 0.18 {}
T {cmfb: two degenerated long-L NMOS pairs (outp vs vocm, outn vs vocm), PMOS diode loads, one mirror into the control stack (DR1, DR2, DR20-DR22)} -1800 -1500 0 0 0.22 0.22 {}
T {Sign: output CM up -> output-side current (M1a + M2a, diode M5) up -> M7 current up -> k and ctl_o up -> split tail current up -> output CM down.} -1800 -1460 0 0 0.22 0.22 {}
T {Held CM = ratio accuracy (DR20): the balance needs I_split = 2 I_load - I_M9 = I_M9 (vbp from the replica); M8 delivers I_split = 2 I_M8 = 4 (M7/M5) I_hs and I_hs = I_load / 8 (MLR):} -1800 -1420 0 0 0.22 0.22 {}
T {each ratio is a copy at the same current density and V_DS: split tail vs M8 (d8 = V_S through MC8, MC8B), M7 vs M5, half tails vs MEG (e = V_S of the pairs through MEP).} -1800 -1380 0 0 0.22 0.22 {}
T {Budget: 4 half-tails x u + reference u + M8 4u + follower u = 10u = 5.3 uA at tt.} -1800 -1340 0 0 0.22 0.22 {}
T {Poles of the CM loop besides the dominant output pole: do (M5 diode) and the control stack (ctl_o, closed through MSF and CC); cm_loop prints the least.} -1800 -1300 0 0 0.22 0.22 {}
C {lab_wire.sym} 20 -560 0 0 {name=w1 lab=do}
C {lab_wire.sym} 820 -500 0 0 {name=w2 lab=dr}
C {lab_wire.sym} 20 -250 0 0 {name=w3 lab=s1a}
C {lab_wire.sym} 520 -190 0 0 {name=w4 lab=s1b}
C {lab_wire.sym} 1620 -250 0 0 {name=w5 lab=s2a}
C {lab_wire.sym} 1120 -190 0 0 {name=w6 lab=s2b}
C {lab_wire.sym} 2220 -925 0 0 {name=w7 lab=lr1}
C {lab_wire.sym} 2220 -775 0 0 {name=w8 lab=lr2}
C {lab_wire.sym} 2220 -625 0 0 {name=w9 lab=lr}
C {lab_pin.sym} 2320 -425 0 1 {name=l10 lab=vbl}
C {lab_wire.sym} 2220 -225 0 0 {name=w11 lab=e}
C {lab_wire.sym} 2220 -75 0 0 {name=w12 lab=eg}
C {lab_wire.sym} -500 -560 0 0 {name=w13 lab=k}
C {lab_wire.sym} -500 -350 0 0 {name=w14 lab=c8}
C {lab_wire.sym} -500 -150 0 0 {name=w15 lab=d8}
C {lab_pin.sym} -1220 -50 0 0 {name=l16 lab=ctl_o}
C {lab_pin.sym} 20 -830 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -830 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -800 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -500 -830 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -500 -800 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 480 -400 0 0 {name=l25 lab=vocm}
C {lab_pin.sym} 520 -400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1080 -400 0 0 {name=l27 lab=vocm}
C {lab_pin.sym} 1120 -400 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1580 -400 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1620 -400 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l31 lab=vbl}
C {lab_pin.sym} 20 -20 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 480 -50 0 0 {name=l34 lab=vbl}
C {lab_pin.sym} 520 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1580 -50 0 0 {name=l37 lab=vbl}
C {lab_pin.sym} 1620 -20 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1080 -50 0 0 {name=l40 lab=vbl}
C {lab_pin.sym} 1120 -20 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 -50 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2180 -1000 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 2220 -1030 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2220 -1000 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2180 -850 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 2220 -850 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2180 -700 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 2220 -700 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2180 -550 0 0 {name=l50 lab=vbcp}
C {lab_pin.sym} 2220 -550 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l52 lab=vocm}
C {lab_pin.sym} 2220 -300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2180 -150 0 0 {name=l54 lab=vbl}
C {lab_pin.sym} 2220 -150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l56 lab=vbl}
C {lab_pin.sym} 2220 30 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -500 -20 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -500 -50 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -540 -250 0 0 {name=l61 lab=xp}
C {lab_pin.sym} -500 -250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -540 -450 0 0 {name=l63 lab=vbcn}
C {lab_pin.sym} -500 -450 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -1100 -590 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -1100 -560 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -1060 100 0 1 {name=l67 lab=vbcm}
C {lab_pin.sym} -1100 130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -1100 100 0 0 {name=l69 lab=vss}
N -60 -800 -20 -800 {lab=}
N -460 -800 -60 -800 {lab=}
N -60 -800 -60 -740 {lab=}
N -60 -740 20 -740 {lab=}
N 20 -770 20 -740 {lab=}
N 20 -740 20 -560 {lab=}
N 20 -560 20 -430 {lab=}
N 20 -560 1620 -560 {lab=}
N 1620 -560 1620 -430 {lab=}
N 740 -800 780 -800 {lab=}
N 740 -800 740 -740 {lab=}
N 740 -740 820 -740 {lab=}
N 820 -770 820 -740 {lab=}
N 820 -740 820 -500 {lab=}
N 520 -500 520 -430 {lab=}
N 520 -500 820 -500 {lab=}
N 820 -500 1120 -500 {lab=}
N 1120 -500 1120 -430 {lab=}
N 20 -370 20 -250 {lab=}
N 20 -250 20 -80 {lab=}
N 20 -250 250 -250 {lab=}
N 520 -370 520 -190 {lab=}
N 520 -190 520 -80 {lab=}
N 250 -190 520 -190 {lab=}
N 1620 -370 1620 -250 {lab=}
N 1620 -250 1620 -80 {lab=}
N 1350 -250 1620 -250 {lab=}
N 1120 -370 1120 -190 {lab=}
N 1120 -190 1120 -80 {lab=}
N 1120 -190 1350 -190 {lab=}
N 2220 -970 2220 -925 {lab=}
N 2220 -925 2220 -880 {lab=}
N 2220 -820 2220 -775 {lab=}
N 2220 -775 2220 -730 {lab=}
N 2220 -670 2220 -625 {lab=}
N 2220 -625 2220 -580 {lab=}
N 2220 -520 2220 -425 {lab=}
N 2220 -425 2220 -330 {lab=}
N 2220 -425 2320 -425 {lab=}
N 2220 -270 2220 -225 {lab=}
N 2220 -225 2220 -180 {lab=}
N 2220 -120 2220 -75 {lab=}
N 2220 -75 2220 -30 {lab=}
N -500 -770 -500 -560 {lab=}
N -500 -560 -500 -480 {lab=}
N -850 -560 -500 -560 {lab=}
N -1060 -560 -850 -560 {lab=}
N -850 -560 -850 -480 {lab=}
N -500 -420 -500 -350 {lab=}
N -500 -350 -500 -280 {lab=}
N -500 -220 -500 -150 {lab=}
N -500 -150 -500 -80 {lab=}
N -1100 -530 -1100 -420 {lab=}
N -1100 -420 -1100 -50 {lab=}
N -1100 -50 -1100 70 {lab=}
N -1100 -420 -850 -420 {lab=}
N -1100 -50 -540 -50 {lab=}
N -1220 -50 -1100 -50 {lab=}
