# railtrim-sampler: design notes

Each design failure met while building the macro: what failed, its cause, and the fix. Newest issue last. Figures name
the run that made them (signoff sim BENCH at a corner, on the schematic, 2026-12-25, unless said).

## Issue 2: the whole circuit at first cut

### bias
1. **R came out 13-16% above U_T ln(8)/2 uA.** Cause: M1 at 40u/2u sat at an inversion coefficient of about 0.13;
   the moderate-inversion term adds about 0.3 U_T to I R, so 2 uA needed 31 kOhm, not 26.9 (DR6's weak-inversion
   equation is the limit). Fix: M1 doubled to 80u (IC about 0.07) and M2 to 640u; R sized by simulation to 30.7 kOhm
   at code 5 and the trim range centred there. A trial at 8 times the width still left about 6%: DR6's ideal figure
   within a few percent would take an impractical area.
2. **Current sinks made as weak-inversion copies of M1 carried 37% too much.** Cause: drain-induced barrier lowering;
   the copy's V_DS was 0.66 V against M1's 0.15 V (other finger widths were off by -8.6% and +3.5%). Fix: an NMOS
   reference leg (MNR, gm/ID 10, L = 20 um) with cascoded copies and a low-voltage cascode on MNR; the ratio now holds
   within 0.3% (tt).
3. **PMOS legs in single 3.4 um fingers carried 3.1% more than the mirror's 6.4 um fingers predicted.** Cause: the
   kit's width dependence. Fix: mirror and legs in fingers of nearly one width (3.2 and 3.41 um); error -0.13% (tt).
4. **At ff_hot the start-up never fired; the multiplier started by itself only after 18.3 us.** Cause: the sense device
   watched ng, only 75 mV at ff_hot, and leaked more than the pull-up (M2 leaked 0.4 uA), so the start-up node stayed
   low. Fix: sense vnr (0.36 V at every corner once running); start-up 0.88 us at ff_hot.
5. **The startup bench picked the wrong code at ff_hot.** Cause: trim pins as B-sources with {param} expressions
   did not follow alterparam/reset. Fix: plain V sources with a DC value and a PWL, both from .params.
6. **The startup bench's operating point failed at ss_cold.** Cause: gmin stepping fails there for this cell, and
   source stepping did not scale a supply given as PWL only. Fix: give every PWL source a DC value.

### sampler and phase_logic
7. **tg_ron printed zero, then divided by zero.** Cause: the ammeter sources were written so that the current ran
   backwards. Fix: each written as `V node ref dc value`, signs checked.
8. **tg_ron's alters were skipped, so the s_fl pole was measured with the wrong switches on.** Cause: `.param` values
   are not visible inside `.control`. Fix: R from node voltages; the supply copied into a control variable.
9. **Yosys's `check -assert` failed: "s_* used but has no driver".** Cause: Yosys did not know the kit cells' pin
   directions. Fix: `read_liberty -lib` before the RTL.
10. **The first N/P ratio of s_in missed the flattest R_on.** Cause: extrapolated from single-finger sweeps (optimum near
    Wp/Wn = 3.25); with the real finger counts it moved to 3.5 (narrow-finger effect). Fix: direct sweeps of 12 whole
    TGs at the three corners.
11. **A wider s_bp NMOS, meant to cancel clock feedthrough on x, made it worse** (x's CM step -1.86 mV at ff_hot against
    +0.6 mV before). Reverted to 2 um.

### benches
12. **Every `.meas` result was missing in the control scripts.** Cause: in batch mode, `.meas` lines of the netlist
    print their results but make no vectors for `.control` to use. Fix: every measure is a `meas` command inside
    `.control`.
13. **`vector(N)` holds 0..N-1, not zeros,** so a maximum over a partly filled vector read a stale index. Fix: every
    such vector is `vector(N)*0`.
14. **`meas ... FIND v(outp,outn)` is refused.** Fix: a B-source `outd = v(outp) - v(outn)` in each bench.
15. **The hold configuration (dm_loop, noise) had no operating point, and with 1 TOhm on x the node sat at 0.6 V, not
    0.7 V.** Cause: with the switches open, x's only DC path was the resistor, so the OTA's full open-loop gain set the
    operating point, and pA of leakage moved x by tenths of a volt. Fix: 1 GOhm (still 60 times Cs' impedance at 10 kHz)
    and the differential DC loop closed through a 1 GOhm/1 F low-pass (DR7's method, as in ota_ac); x now prints
    0.7004 V (tt, signoff sim dm_loop).

### core (ota + cmfb)
16. **DC gain 48.8-50.9 dB with the plain telescopic OTA (tt, limit 56).** Cause: DR3's window puts the 0.13 um input
    pair at V_DS = V_DS,sat + 20 mV, where its gm/gds is about 9, and the weak-inversion NMOS cascode reaches about 34
    even at L = 3 um, so A is about 310 whatever the sizing (cascode L 2, 3, 4 um gave 48.8, 50.2, 50.9 dB; ota_ac, tt). Fix: the
    NMOS cascodes are gain-boosted: a one-stage PMOS-input amplifier per side holds the cascode's source at
    dref = vbcn - V_GS(M12), the level vbcn alone set, so the bias meaning of vbcn is kept (DR3). 68.7 dB at tt,
    GBW 8.4 MHz (ota_ac); 0.92 uA and 12 devices more. A first boost with the cascode at 48/3 um slowed the boost loop and
    cut GBW to 7.45 MHz (ota_ac, tt); the cascode at L 0.5 um fixed it. The boost loops have no stability bench of their own yet
    (signoff/pending: boost-loop-stability).
17. **Held output CM 21.5 mV high at tt with the first control diode (cm_track).** Cause: the control diode works at V_DS = V_GS
    (0.25 V), the split tail at V_DS = V_S (0.14 V); drain-induced barrier lowering put their current ratio 11% off.
    Fix: the diode's fingers 8% narrower and the CMFB mirror 0.5% longer (a centring trim at tt). The V_DS difference
    drifts with the corner: open (cm_track at ss_cold and ff_hot).
18. **A self-cascode control replica (to put the control diode at V_DS = V_S) was tried and dropped.** It tracked at tt
    and ss, but leaves no room for two devices (headroom -17 to -54 mV in the headroom bench), and at ff_hot V_GS(tail) < V_S.
19. **Headroom -7 mV at vocm 0.62 V.** Cause: in hold x's CM moves by beta (vocm - vincm), +-18 mV, and V_S with it,
    while vbcn's replica sits at vicm. Fix: a deeper weak-inversion cascode and a new vbcn diode width (the bias cell's
    MB at 0.58 um): +1.9 mV at tt (headroom). The window at tt is only about 3 mV wide.
20. **cm_track 10.3-10.7 mV at tt (cm_track).** Cause: in hold x follows the output CM, and the tail, 20 mV above V_DS,sat, forms
    a second CM path (about 6-7 uS against the CMFB's 13-17 uS), so the output CM follows only about 60% of a vocm
    change. Fix at tt: degeneration 300 kOhm and the centring trim give 9.2 mV (cm_track, tt). Structurally open.
21. **Bench slips.** `sgn` as a .param name breaks ngspice's expressions (a built-in function); currents of sources
    inside a deck's own subcircuit are not saved, so injection sources sit at the top level.

### integration
22. **The core's children were not found when netlisted from another folder, and the project's xschemrc line that
    added its folder never ran.** Cause: the kit's xschemrc stops the sourcing file after its own last lines, so
    nothing after `source` runs; the schematic had named its children `xschem/ota.sym`, found only from the project's
    root. Fix: tools/netlist.sh sets XSCHEM_USER_LIBRARY_PATH, which the kit's file appends; core.sch names `ota.sym`.
23. **bias_trim missed at every corner (4.5-6.2%) in the first whole run.** Cause: trim/mirror_ratio.json had been
    generated before the core's last changes, which raised the static supply current by 0.9 uA (ratio 9.9 to 10.35), so
    the procedure picked a code one step off. Fix: `make ratio`; `make test` now runs `make ratio-check`, which fails
    when the committed ratio is more than 0.1% from a fresh one. With it: 0.23% (tt), 0.51% (ss_cold), 2.32% (ff_hot),
    and 0.23-0.85% over 8 seeds (signoff sim trim, 2026-12-25).

## Issue 6: corners, review repairs and the drawn core

### Phase order, local loops and the benches' neighbours (DR15-DR19)
24. **s_fl's NMOS gate began to turn on about 60 ps after s_in's PMOS gate turned off (DR15, function's overlap case,
    tt).** Cause: only the true gate of each switch was fed back, and nothing set a margin. Fix: each phase waits for
    both gates of the switch it follows (new inputs s_bp_b_fb, s_in_b_fb, s_fl_b_fb, tied to the gate nets after the
    drivers and the gate wires; busy/idle gates nand2b/nor2b on each pair), and each of the four feedback inputs of
    the s_in <-> s_fl handover passes through a chain of sg13g2_dlygate4sd3_1 cells. function now prints the least
    gap at the TG gates (benches/function_gap.py: a switch counts as on while either gate is past 10% of the supply
    from its off rail; every handover, both directions, both runs), and its overlap case also lets hld fall 5 ns after
    trk rises, so that the hold-to-track handover waits on the logic too (project rows phase_gap, phase_gap_ff_cold).
25. **With the equations written as expressions, abc broke "true and complement from one gate level each":** it mapped
    s_fl onto an and3 (nand + inverter) against s_fl_b's nand3, and s_in_b onto an a21o (synth_logic, first try of
    this issue). Fix: rtl/phase_logic.sv instantiates every kit cell by name with (* keep *) (the delay cells, which a
    synthesiser would remove as buffers, likewise); Yosys reads them as black boxes from the Liberty, and the gate
    netlist, the later logic bench and the flow hold the same cells. Each output is one NOR (NMOS gate) or its dual
    NAND (PMOS gate) of first-level signals.
26. **Four delay cells per chain gave a gap of 1.03 ns at ff, 0 C, 1.32 V** (signoff sim function --corner ff_hot,
    phase_gap_ff_cold's run, 2026-12-25; 1.20 ns at ff_hot). Cause: a dlygate4sd3 is 0.26 ns there (the step from four
    cells to five moved the gap by 0.257 ns), and the handover's own gate edges eat into the chain's delay. Fix: five
    cells per chain: gap 1.29 ns at ff, 0 C, 1.50 ns at ff_hot, 1.78 ns at tt (signoff sim function, 2026-12-25);
    held error unchanged (0.1266, 1.01, 0.1311 mV).
27. **A gap threshold at 20% of the supply would count a conducting switch as open.** Cause: the kit's sg13_lv NMOS at
    L = 0.4 um has a constant-current V_th (100 nA W/L) of 0.18 V at ff, 85 C and carries 4% of its on current at
    0.26 V of gate drive (a DC sweep at V_DS = 50 mV, ff, 85 C). Fix: 10% of the supply: 0.3% (NMOS) and 0.07% (PMOS,
    L = 0.3 um) of the on current at ff, 85 C, under 0.02% at ff, 0 C.
28. **The gain-boost loops could not be opened by a bench: they lie inside `ota` (DR16).** Fix: boost_loop is a command
    bench (benches/boost_loop.py) that copies the netlisted `ota` into `ota_bcut` with the cascode whose gate is on gcp
    (gcn) moved to gcp_g (gcn_g), finding it by its nets, so it follows every re-sizing of the core; it runs on the
    schematic only (a flat extracted core has no `ota`), in the hold configuration, outputs at 0 and +-full scale.
    Worst margin 81.5 deg (tt), 82.1 deg (ss_cold), with boost loop unity-gain frequencies of 14-18 MHz and 25-26 dB of
    loop gain at 100 Hz (signoff sim boost_loop, 2026-12-25).
29. **At ff_hot, full scale, the boost loop on the low output has no loop gain (-34 dB at 100 Hz), so boost_loop prints
    -180** (signoff sim boost_loop, ff_hot). Cause: that output sits at about 0.37 V (the held CM is 0.512-0.516 V at
    ff_hot in the hold configuration, dm_loop) and its NMOS cascode leaves saturation: DR14's headroom window, and the
    held CM error at ff_hot (cm_track). Open: it closes with the core's re-sizing (signoff/pending railtrim:spec:boost_pm).
    dm_loop now runs the same three output cases (0, +-full scale), each printing the output difference it ran at:
    87.5/87.6/87.6 deg (tt), 87.4/87.6/87.6 deg (ss_cold), 87.2/96.1/96.1 deg (ff_hot) (signoff sim dm_loop, 2026-12-25).
30. **The new phase logic draws 0.92 uA more at 1 MS/s: idd 20.94 -> 21.86 uA at tt** (signoff sim idd, tt, before at
    commit ede6b8f and after; a scratch copy with the logic on its own 0 V ammeter gave 1.14 uA for the whole logic,
    and with the ideal bench environment idd is 21.86 uA too, so the clock buffers and reference pins add nothing).
    Cause: the twenty delay cells switch twice a period, each about 19 fF of charge equivalent with their slow
    internal stage's crossover current; static track current moved by only 0.05% (settle's trim search against
    trim/mirror_ratio.json, so the committed ratio stays valid). Not a failure of a row (limit 30 uA), but 4% of the
    macro's current: one chain per handover on the idle signal, with the busy complement taken by an inverter at its
    end, would halve it at the cost of one inverter of skew between s_X and s_X_b at turn-on; kept as built, since the
    plan asks for true and complement from one gate level each.
31. **The references and clocks of every whole-macro bench were ideal (DR18).** Fix: benches/include/chip_pins.spice:
    vocm and vicm through a reference buffer's 1 kOhm output and 10 pF of decoupling at the pin (ref_pin), the three
    phases through sg13g2_buf_2 clock buffers on their own supply (clk_pins); macro_env.spice (function, cm_track,
    gain, idd, sfdr) and benches/macro.py (settle, trim, ratio) both use it. What moved, chip environment against a
    scratch copy of the same commit with ideal references and clocks (signoff sim, schematic, 2026-12-25):
    function max_err_mv 0.1302 -> 0.1311 mV (tt), 1.0059 -> 1.0100 mV (ff_hot); its gap_ns 1.754 -> 1.780 ns (tt),
    1.495 -> 1.505 ns (ff_hot); settle err_mv 0 -> 0.0001 mV (tt; ngspice prints the held values to 0.1 uV);
    cm_track err_mv 9.236 -> 9.283 mV (tt; cm_track steps vocm through its own ideal source vref, so there only vicm
    and the clocks are a chip's: its owner can feed vref through ref_pin). Every move is under 0.05 mV: the kickback
    onto vicm is common mode on x and recovers with tau = 10 ns, and the buffers' edges are sharper than the 1 ns
    source edges. The same rows with the new logic, chip environment: function 0.1751 mV (ss_cold), gap_ns 2.48 ns
    (ss_cold), 1.29 ns (ff, 0 C, 1.32 V); settle 0 mV (ss_cold), 0.0203 mV (ff_hot, as before this issue).

### layout
Runs: `signoff run signoff/core.toml --only drc,lvs` while drawing, then `signoff run signoff/core.toml` whole
(SIGNOFF PASS, 2026-12-25, commit 4efe382: DRC clean, LVS 37 devices and 14 ports, 574 fF of wiring, 10124 um2,
dc_gain 68.69 / 67.64 / 63.99 dB at tt / ss_cold / ff_hot on the extracted core alone, the split-tail fault caught by
LVS).

L1. **57 of the script's Metal4 stubs found no free track (first run of layout/core.tcl).** Cause: one channel of trunks
    for every net, with the CMFB rows and resistors under the OTA rows, so each outer row's stubs had to pass between
    the inner rows' stubs, and a narrow device (0.51 um finger pitch) had no room for three. Fix: the CMFB (resistors,
    NMOS row) in a column of its own beside the OTA's, both ending at the channel; source and drain combs that reach
    into the gaps; a gate taken anywhere along its bar; the tail row's sources and drains and the input pair's sources
    each on one bar; dummies joined locally; Metal5 for the stubs of the rows beyond the channel's neighbours.
L2. **The same greedy placement failed again (1 to 9 stubs) as soon as sizes in the table changed (tried: tails at
    l = 1.5 um, 20/6/6 fingers; cascodes at 12 fingers; wider input pair and PMOS loads).** Cause: the stubs were placed
    row by row, so a device with few free places could find them taken by a row placed before it. Fix: every stub is a
    request; the requests with the fewest places go first, and while any fails the failed ones go first and all are
    placed again (2 passes on today's table, 6 on the resized one, both DRC clean). The script stops (exit 1) if a
    stub still finds no place, and `make layout` fails on any script error.
L3. **430 Metal2 spacings of 0.15 um inside the kit generator's own transistors (M2.b), and Metal1/Metal2 areas under
    the minimum on 0.38-0.4 um fingers (M1.d, M2.d).** Cause: with vias over 100% of source, drain and gate, the
    generator's Metal2 stripes end 0.15 um from its Metal2 gate bar. Fix: viasrc/viadrn 50 and Metal2 widened to
    0.3 um over the stripes; fingers under 0.7 um wide or 0.3 um long get no Metal2 gate bar and no bottom gate contact
    (gate out on Metal1 at one side), and their stripes are lengthened downwards for area.
L4. **EXTBlock 0.12 um apart between rppd bars (EXTB.b), and the rppd heads' Metal2 at 0.133 um2 (M2.d).** Cause:
    tools/gds_extblock.py grew each bar's poly alone; the generator's head pad is 0.36 x 0.37 um. Fix: gaps under
    0.4 um closed across bars; heads widened to 0.4 x 0.4 um in the script.
L5. **Via2 endcaps (M3.c1, V2.c1), an n-well 0.05 um beyond its tie (NW.e), a tie's Metal3 0.05 um from a drain comb
    (M3.b), a ring's tie 0.15 um from the resistors' SalBlock (Sal.d).** Cause: wires that stopped at a via's edge; the
    well, the PMOS tie rows and the resistor ring placed by the NMOS rows' margins. Fix: 0.05 um endcaps, the well
    1.5 um beyond the last tie, PMOS tie rows 1.5 um off the devices, the resistor ring 1.3 um off the dummy bars.
L6. **The first drawn resistors left half the core empty (12362 um2).** Cause: each resistor as 16 bars of 36.7 um made
    the CMFB column 20 um taller than the OTA's. Fix: 32 bars of 18.08 um each, 10124 um2. The extra heads (62 per
    resistor, rz = 70 Ohm each) are paid for by a shorter bar: the series of 32 bars is 298.28 kOhm against the
    schematic rppd's 298.18 kOhm (+0.03%; ngspice .op of both, typical resistor corner, 2026-12-25).

Second round (issue 6, part 7: the drawn core follows the re-designed core of commit 8fece3e). The table, pins and
rows of layout/core.tcl now hold the CMFB's new devices (MLR, MLRC, MEP, MEG, MC8, MC8B, MSF, MSB), its cap_cmim CC
(k to ctl_o, top plate on k, drawn by sg13g2::cap_cmim) and the new sizes. M8 matches the split tail (same 1 um / 4 um
finger), so its units sit at the ends of the tail array, and its replica stack MC8 / MC8B copies an input finger (in
the pair's row) and a cascode finger (two halves at the ends of the cascodes' row). Runs: `signoff run
signoff/core.toml` whole, SIGNOFF PASS (2026-12-25): DRC clean, LVS 46 devices and 14 ports, 818 fF of wiring,
15417 um2, dc_gain 67.87 / 67.86 / 63.54 dB at tt / ss_cold / ff_hot on the extracted core alone (the same as the
schematic's at DC: the extraction is C only; `signoff sim signoff/core.toml core_gain --corner tt --schematic` gives
67.87 dB), the split-tail fault caught by LVS (netgen merges the parallel M10 and M11: schematic W = 16 um, faulty
layout 24 um). What the drawing costs, at tt (`signoff sim signoff/railtrim.toml BENCH --corner tt`, extracted against
`--schematic`, 2026-12-25): ota_ac's GBW 8.29 -> 7.80 MHz; cm_loop's cm_pm 74.25 -> 70.98 deg (its second pole
4.07 -> 3.37 MHz). R1/R2 as drawn (32 bars of 9.08 um each) against the schematic's rppd (w 0.5 um, l 18 um, b 15):
152.03 against 151.93 kOhm (+0.07%; ngspice .op of both, res_typ, 2026-12-25).

L7. **The re-designed core in the first round's rows came out 372 x 61 um (22701 um2), two thirds of it empty.**
    Cause: the tails at L = 4 um (M9, M10, M11, M8 and dummies: 48 fingers of 4.38 um pitch) in one row 250 um wide,
    and the CMFB's five 16 um long devices (M3a..M4b, MEG) in one row 97 um wide, each setting its column's width.
    Fix: the tail array in two rows, the upper the lower reversed (a 2D common centroid: each device has as many units
    in each row, at places mirrored through the array's centre), and the half tails in two rows mirrored about the
    CMFB column's centre line (M3a | M4a, M3b MEG M4b): 238.5 x 64.6 um, 15417 um2, DRC and LVS clean
    (`signoff run signoff/core.toml --only drc,lvs`, 2026-12-25).
L8. **settle at ss_cold is not measured on the extracted core: the macro's operating point is not found in the trim
    search.** `signoff sim signoff/railtrim.toml settle --corner ss_cold` (extracted core, 2026-12-25): the deck of
    code 6 (ss, 27 C, 1.2 V) ends in "Transient op failed, timestep too small", so rows settle and settle_lowv_hot
    give no value; with `--schematic` both are met (0.0034 and 0.0029 mV, code 3). The code-6 deck run by hand on each
    netlist: dynamic and true gmin stepping fail on both; source stepping completes on the schematic and fails on the
    extraction. Tried: each resistor as 16 bars instead of 32 (fewer rppd instances in series): that deck then
    converges (idd 23.30 uA, as the schematic's), but the bench fails at code 5 instead. Cause, as far as these runs
    show: the whole macro's operating point in the trim search decks is on the edge of convergence for either netlist
    (neither gmin stepping succeeds on the schematic), and the extraction (devices split into units, the rppd in
    bars) tips it, at a code that moves with numerical detail; no drawn fault (LVS match, no floating net in the
    extraction). Kept: 32 bars (15417 um2). Open, for the benches' owner: a start for the operating point of the trim
    search decks (benches/trim_bench.py, benches/macro.py), as cm_loop.sp gives its own with .nodeset.
    At tt the same bench runs on the extracted core: settle 0.004 mV, settle_lowv_hot 0.0022 mV, code 5
    (`signoff sim signoff/railtrim.toml settle --corner tt`, extracted core, 2026-12-25).

### Held output CM and headroom (core, bias; cm_loop, cm_track, headroom)

Runs are `signoff sim signoff/railtrim.toml BENCH --corner C --samples 0` on the schematic, 2026-12-25, unless a
note names a scratch run (ngspice on the project's netlists with the kit's corner files, not a project bench).

1. **cm_track 45.2 mV at ss_cold and 63.5 mV at ff_hot (issue 2's design).** Cause: four ratios in the CM path were
   copies at different V_DS or density. (a) The control diode M8 sat at V_DS = V_GS, the split tail at V_DS = V_S:
   their current ratio moves from -25% (ss_cold) to +5% (ff_hot) at L 1 um (scratch DC sweep of one finger at the
   split tail's current, three corners). (b) vbp came from a one-finger leg (leg C). (c) The CMFB half-tails' reference
   (the bias cell's vbcm diode) sat at V_DS = V_GS, the half-tails at the pairs' V_S: 2-7% over the corners (scratch
   operating points). (d) The vbn reference MA1 runs out of V_DS at ff_hot (vbn < V_S), so the main tail ran 7%
   high there. Fix, each ratio a copy at the same current density and V_DS (architecture, "Held output CM", 1-3):
   - bias: a replica half-circuit (MRL, MRPC, MRC, MRI, MRT: one OTA half with the main tail's 16 fingers, DR23)
     makes vbp; leg C is gone. The loads then carry the main tail's current to 0.1% at every corner (scratch
     operating points of the ota_ac deck, three corners).
   - cmfb: the half-tails are referenced from one finger of the OTA's load (MLR, MLRC: I_load / 8) through MEG, held
     at the half-tails' V_DS by a pair copy on vocm (MEP). The CMFB's currents then follow the tail, and the error of
     vbn's absolute value (d) drops out of the balance.
   - cmfb: M8 is 8 fingers of the split tail's finger at 4u = 2.1 uA (ratio 2, DR22), its drain held at the tail
     node's voltage by a copy of the input device on xp (MC8) under a copy of the NMOS cascode on vbcn (MC8B).
     A cascoded diode cannot fit (V_GS(ctl) < V_S at ff_hot, as issue 2's note 18 found), so the stack is closed by a
     follower (MSF, sink MSB) and compensated by CC (0.3 pF cap_cmim across MSF): the local loop had 21 deg of phase
     margin without CC and about 100 deg with 0.2-0.5 pF (scratch ac runs, break at M8's gate, three corners).
   - cmfb: M7 : M5 = 2 : 1 at L 4 um (M8 at 2.1 uA inside the CMFB's 5 uA budget; 1 : 1 would need 6.4 uA).
   Run: cm_track 3.44 (tt), 6.07 (ss_cold), 2.69 mV (ff_hot); the split-to-M8 ratio within
   0.07% of 2, M8's V_DS within 1.4 mV of the tail node's, and the replica's V_S within 0.9 mV of the tail node in
   track, worst over the three corners (cm_track prints them). At 1.08 V, 85 C (cm_track_lowv_hot): 7.07 (tt),
   7.56 (ss), 6.45 mV (ff). With 8 seeds at tt: 5.50-13.92 mV, 2 of 8 over 10 mV (cm_track --samples 8): open.
2. **The held CM followed vocm by only 0.6 V/V (DR13, the hold's second CM path).** Cause: in hold x's CM moves by
   beta (vocm - vincm) and the tail node with it; the tails' g_ds turn that into current. Fix: M8 tracks x (note 1),
   so the split tail's current no longer depends on V_S; the main tail at L 4 um (was 1); and the input pair at
   L 0.2 um (was 0.13, the kit's reverse-short-channel peak), which lowers V_GS and lifts the tail node to 0.139 V at
   ss_cold (was 0.078), out of triode (ota_ac). Run: cm_track's spread over vocm 0.58-0.62 V fell from 16.5 to
   2.8 mV at tt (zero output).
3. **The input pair at 4 x 0.4 um, L 0.2 (tail node 0.173 V at ss_cold) cost gain at ff_hot.** Cause: the tail node at
   0.31 V at ff_hot leaves the NMOS cascode no V_DS at a 0.45 V output: gain_err 0.79% and function 2.89 mV at ff_hot.
   Fix: 2 x 0.4 um at L 0.2: tail node 0.139 (ss_cold) to 0.267 V (ff_hot); gain_err 0.33% at ff_hot (gain).
   The same width at L 0.13 gave 0.112-0.252 V and gain_err 0.37% at ff_hot (scratch run of the gain deck).
4. **cm_loop on the real sampler (DR17): what moved.** The bench now loads the core with the sampler cell, gates held
   static (track: s_in, s_bp, s_rst; hold: s_fl), the bias cell, 1 pF loads; x's DC path in hold is the loop's own (1
   GOhm to vicm -/+ fb/2); the track case exists at zero output only. On the final design, old bench (ideal Cs,
   B-source on x; a scratch run of the issue-2 deck on the final netlists) against new: least phase margin 75.9 ->
   74.3 deg and f_u,CM 1.66 -> 1.82 MHz at tt, 74.6 -> 72.7 deg at ff_hot; the hold loop gain, which the old bench
   read at 10 Hz where its 1 GOhm still holds x (37.2 dB at full scale, tt), is 12.2 dB at 10 kHz, where x floats as
   in the real hold; at ss_cold the old bench's .op latched the outputs (od_tf 0.94 V) and printed no margin, the new
   one gives 75.3 deg (track) and 87.7 deg (zero-output hold) with the full-scale hold case's .op unconverged (note
   5). New figures: G_cm 22.5 uS at zero and 16.3 uS at full-scale output (tt); least f_135 / f_u,CM 2.24 (tt) and
   2.01 (ff_hot), under the 2.2 asked at ff_hot (f_135 lies below the least pole; not resolved).
5. **cm_loop's .op failed at ss_cold with every case in one netlist.** Cause: gmin and source stepping failed and
   ngspice fell back to a transient .op, whose 1 F and 1 GOhm had not settled (x's CM at 0.62 V, fb 0.19 V off);
   the bench then printed a hold loop gain of the wrong sign. Fix: the cases run one after another, and each case
   fails the row when its DC loop or x's CM has not settled; a hold case first solves with s_bp closed (x clamped at
   vicm, the same DC point) and starts its .op from there, which made the zero-output hold case converge at ss_cold.
   Open: the full-scale hold case's .op still fails at ss_cold (stepping the DC loop's target in 0.02 V steps did not
   help; scratch run), so cm_loop prints no margin there (pending railtrim:spec:cm_pm); with the input pair at 4
   fingers (tail node 0.173 V, note 3) all three cases converged (72.7-75.4 deg least margin at the corners).
6. **cm_hold_gain (new project row, >= 20 dB) missed: 12.2 (tt), not measured (ss_cold), 14.6 dB (ff_hot).**
   Analysis: at 10 kHz x follows the output, so T = (G_cm - beta g_ds,split) / (beta (g_ds,split + g_ds,M9)): the split
   tail's g_ds is cancelled in closed loop by M8's tracking, but the Middlebrook break at ctl puts it in both the
   numerator and the denominator. With G_cm about 22 uS and g_ds / I_D of 0.4-0.5 V^-1 even at L 4-6 um in weak
   inversion (scratch DC sweeps, this kit's PSP cards), the ratio is about 4. Next step, not built: the main tail's
   own x-tracking reference (like M8's), which removes g_ds,M9 (about +1.6 uA).
7. **Supply current 27.4 uA at tt (idd; was 20.9).** The replica half-circuit adds 4.25 uA and the CMFB 2.7 uA. Over
   the 27 uA design budget by 0.4 uA, inside the 30 uA row.
8. **Headroom (DR14) stays shut; attempts.** (b) "window placed so that the tail saturates at ss_cold": done by the
   input pair (notes 2, 3): tail node 0.139 V at ss_cold. The NMOS cascode is then short at a 0.43 V output at every
   corner and the CMFB's strong-inversion half-tails (chosen so that MEP fits above them) are short at a 0.43 V
   output: headroom -74.6 (tt), -85.3 (ss_cold), -154.1 mV (ff_hot); lowv_hot -132.4 (tt), -157.2 (ss),
   -138.3 mV (ff). Gain error, settle, function and cm_track still hold at every corner and at 1.08 V, 85 C
   (gain_err_lowv_hot, settle_lowv_hot, cm_track_lowv_hot). Attempt (a) (V_DS,in at V_DS,sat + 20 mV through the vbcn replica, deeper weak inversion)
   was not made in this session.
9. **Planted fault cm_sign_other_diode regenerated** for the new cmfb.sch (the same slip: M7's gate on dr).
10. **Concurrent `signoff sim` runs got another tree's netlists.** Two runs started together from this worktree:
    the second simulated an extracted core ('core, extracted by Magic') and the issue-2 bias cell, neither of which is
    in this worktree (idd read 20.94 uA; alone, 27.37 uA). Since then runs go one at a time and each run's netlists
    are checked for the new devices; reported as a tool item.

#### Issue 6, part 1, second round: the held-CM loop's remaining misses (cm_pm at ss_cold, cm_track_mc, cm_hold_gain)

Runs as above (`signoff sim ... --schematic`, 2026-12-25) unless a note names a scratch run.

11. **cm_pm at ss_cold: the full-scale hold case's .op did not converge (note 5).** Cause, found in scratch runs on
    the project's netlists (ss_cold): the operating point exists (one copy of the hold case with the DC loop closed
    converged by source stepping: od 0.29991 V, x's CM 0.69994 V), but ngspice's
    direct Newton fails on this netlist at ss_cold from scratch and even from a converged neighbour (the bias cell
    alone fails it and gmin stepping, and is solved by source stepping), so every .op rests on source stepping; with
    two identical copies of the high-gain DC loop in one netlist (one per Middlebrook injection) source stepping
    failed on the full-scale case, and the transient .op it fell back to cannot settle a 1 GOhm / 1 F loop. One copy
    of the case (with the G_cm copy) converged by source stepping. Tried and not kept (scratch runs): 1e7 H in
    parallel with x's 1 GOhm paths (the transient .op then did not settle either); a DC sweep of the loop's target
    from the zero-output point (its first point failed); .option itl1=1000, gminsteps=100, abstol=1e-11 (no
    change). Also seen: with x's DC path at 1 GOhm, x's CM rests on pA of switch leakage, and an open-loop sweep of x's
    difference found two solution branches 2.4 mV apart in x's CM (0.69994 and 0.6975 V): the .op's settle guard
    stays. Fix: cm_loop runs both injections on one copy, one .ac after the other (vz's and iz's AC magnitudes
    swapped), and an .op after each .ac must land on the case's operating point (outputs within 0.1 mV) or the row
    fails. Run on the design of notes 1-10: cm_loop ss_cold 75.3 deg (t0), 87.7
    (h0), 104.0 deg (hf), all three converged; tt 74.3 and ff_hot 72.7 deg as before (one copy changed nothing there).
    Still open: on the design of note 12 (the MLR and MEG stacks) the full-scale hold case's .op fails again at
    ss_cold (source stepping fails, the transient .op leaves x's CM at 0.62 V; the guard refuses; t0 75.1 and h0
    87.4 deg converge). Tried on it, not kept (scratch runs of the new bench, ss_cold): optran 10 us steps over 20 ms
    with fb's capacitor at 1 nF (the transient .op stopped, timestep too small); .option abstol=1e-15, and with
    vntol=1e-8; 1e7 H in parallel with x's 1 GOhm paths, alone and with optran 20 us over 100 ms. The .op of this
    netlist rests on source stepping at ss_cold, which converges or not with small changes of the circuit: a robust
    start (a continuation that ngspice keeps between analyses, or a DC loop whose target is reached without the
    1 GOhm x paths) is the next step.

12. **cm_track_mc 5.50-13.92 mV over 8 seeds (note 1).** Cause, from a scratch sensitivity run (the hold case of
    cm_loop, one copy, zero output, tt: each core and bias device's V_T stepped by its kit sigma, A_VT 3.9 mV um for
    sg13_lv NMOS and 2.2 mV um for PMOS, and the output CM read): 6.45 mV RSS from V_T alone, led by MLR, the one
    load finger that sets the CMFB's half-tail current (1.5 um2: 3.45 mV per sigma), then M8 (2.27), M9 and the
    replica tail MRT (1.61, 1.60), MEG (1.56), M5, the OTA loads and the replica load (1.20-1.24 each), the input
    device on xp (1.15, through MC8's copy of its V_GS), the split tail halves (1.13 each), MC8 (1.08), each CMFB pair
    device (0.94-0.97). Every 1% of ratio error moves the held CM by about V_d = I_split / G_cm = 0.19 V x 1%.
    Fix (kept): MLR is a stack of three devices (MLR, MLR2, MLR3), each three fingers of the load's 0.75 x 2 um at a
    common bulk: one finger's W/L on 13.5 um2; MEG a stack of two (MEG, MEG2), each two half-tail fingers: one
    half-tail's W/L on 32 um2. Their nodes are static biases (vbl's reference), off the CM loop's path.
    Attempts:
    (a) also M8, M10, M11, M9 and its copies (M13; MA2, MRT in bias) at L 8, and the CMFB pairs and MEP at 4 fingers:
        V_T RSS 3.96 mV (scratch sensitivity), cm_track_mc 2.43-7.06 mV, but cm_pm 50.7 (tt) and 41.0 deg (ff_hot),
        p2_ratio 1.08 and 0.96: the gate area on ctl (M8, M10, M11) is the CM loop's second pole. CC at 0.6 pF gave
        46.8 deg, at 0.15 pF 67.0 deg (p2_ratio 1.46; scratch cm_loop runs, tt); not pursued.
    (b) M8 and the split tail back at L 4, pairs back at 2 fingers (p2_ratio 2.23 at tt, scratch cm_loop), M9 and
        its copies at L 8: cm_track_mc 2.14-9.08 mV, cm_track 6.11 (ss_cold), 2.52 (tt), 3.40 mV (ff_hot),
        cm_hold_gain 13.6 dB at tt (scratch) - but gain_err 1.11% and gain_err_lowv_hot 0.96% at ff_hot
        (signoff sim gain, ff_hot): M9 back at L 4. The cause of that gain loss was not analysed.
    Run (kept design): cm_track_mc 2.82-8.58 mV over the 8 seeds (signoff sim cm_track --corner tt --samples 8),
    cm_track 3.02 mV and cm_track_lowv_hot 4.76 mV at tt (same run); gain_err 0.35% and gain_err_lowv_hot 0.41% at
    ff_hot; cm_loop unchanged: cm_pm 74.1 (tt) and 72.4 deg (ff_hot), p2_ratio 2.24 and 2.01, hold gain 12.3 and
    14.6 dB; cm_track 3.83 mV (ff_hot), cm_track_lowv_hot 4.48 (ff), 5.00 mV (ss); idd 28.27 uA at tt (was 27.35:
    the stacks' 0.9 uA more is not explained yet); dc_gain 67.9 (tt), 67.9 (ss_cold), 63.5 dB (ff_hot); dm_pm 87.2
    (ss_cold), 87.3 deg (ff_hot); startup 1.13 us (ss_cold). cm_track at ss_cold is not measured: the transient's
    .op fails on the second case (timestep too small) - and so it does on the design before this round (as merged,
    7813ac7) with the old cm_track.sp as with the new one (same command, ss_cold), where note 1 had 6.07 mV: the
    same ss_cold convergence as note 11, now on a locked row. Not kept either: MLR as one device (2.25 x 6 um, 3
    fingers) and MEG as one (1 x 32 um, 2 fingers), no inner nodes: cm_track 17.0 mV at ss_cold (the kit's L
    dependence; stacks of the copied finger avoid it), and cm_loop's .op still failed at ss_cold.
13. **cm_hold_gain 12.2 (tt), 14.6 dB (ff_hot) against 20 (note 6).** Attempt: longer tails lower g_ds. M9 and its
    copies at L 8 (M8 and the split tail at L 4): 13.6 dB at tt (scratch cm_loop run), but gain_err failed at ff_hot
    (note 12 b). With M8, M10 and M11 also at L 8: 15.3 (tt), 18.0 dB (ff_hot), but the CM phase margin fell to
    50.7 and 41.0 deg (note 12 a). Neither kept. The main tail's own x-tracking reference (note 6's next step) was not
    built in this round.
14. **cm_track moved to the pins only; cm_ratio is new.** cm_track's figure err_mv reads (outp + outn)/2 - vocm only,
    so it runs on the extracted core; its device probes (M8, M10, M11 currents; d8, tail, rs) are in the design bench
    cm_ratio (railtrim.toml, no row), which needs --schematic. Run (kept design, cm_ratio, tt): M8's V_DS within
    0.49 mV of the tail node's, split-to-M8 ratio within 0.025% of 2, the replica's V_S within 0.14 mV of the tail
    node in track.

#### Issue 6, part 2: the headroom attempts (DR14)

15. **Headroom analysis before attempts (a) and the third (DR14).** Per-device margins at the hold operating point
    (scratch runs: the `headroom` deck that `signoff sim headroom --schematic` wrote at each corner, rerun by ngspice
    with every device's V_DS, V_DS,sat and margin printed; 2026-12-25, main as of commit 2113000). The worst devices:

    | corner (case)                 | worst                              | next in the OTA                          |
    |-------------------------------|------------------------------------|------------------------------------------|
    | tt (outp 0.43 V)              | CMFB half-tail M3A -74.6 mV        | NMOS cascode M3 -56.0 (V_DS 57 mV)       |
    | ss_cold                       | CMFB half-tail M3A -85.3           | input M1 -3.6 (vocm 0.62 V)              |
    | ff_hot (outp 0.43 V)          | NMOS cascode M3 -154.1 (V_DS 5 mV) | boost input M15 -97.0, M1 -22.1          |
    | 1.08 V, 85 C: tt / ss / ff    | M3A -132.4 / -157.2 / -118.6       | M3 -126.0, M5 -102.8 / M5 -92.6 / M3 -138.3, M5 -115.1 |

    The CMFB's half-tails (M3A, M3B, M4A, M4B and their reference MEG in cmfb.sch: 0.5 um, L 16 at about 0.5 uA,
    strong inversion, V_DS,sat 0.29 (tt) to 0.38 V (ff_hot)) are the worst device at tt and ss_cold and at 1.08 V,
    85 C; they are not this part's to change (see the report). Window arithmetic at the 0.43 V output, the vocm 0.58 V
    case (V_S = x - V_GS,in; x = 0.682 V): tt V_S 0.188 + V_DS,sat,in 0.152 + V_DS,sat,cas 0.111 = 0.451 V;
    ss_cold 0.125 + 0.136 + 0.101 = 0.362 V; ff_hot 0.252 + 0.184 + 0.133 = 0.569 V, against 0.43. So at ff_hot the
    input and the cascode together are 139 mV short whatever the split, and at tt 21 mV. V_S + V_DS,sat,in is about
    x - V_th,in in moderate inversion (0.340 V at tt, 0.436 V at ff_hot): widening the input lowers V_DS,sat,in but
    lifts V_S by more (note 3), and PSP's V_DS,sat has a floor of about 4 U_T in weak inversion (M3 at W/L 64 and
    0.07 uA/sq: 0.111 V at tt, 0.133 V at ff_hot). Over the corners V_S spans 0.125-0.252 V (127 mV) while the
    ss_cold tail needs V_S >= 0.119 V and the ff_hot cascode needs V_S <= 0.43 - 0.184 - 0.133 = 0.113 V: with x
    fixed at vicm the window is empty by about 130 mV at ff_hot alone, and no split of dp between the input and
    the cascode closes it. The sizing levers below can only share the shortfall between M1 and M3.
16. **Attempt (a): V_DS,in at V_DS,sat,in + 20 mV, the cascode and tail deeper in weak inversion.** (i) V_DS,in has
    no 20 mV to give: at the high hold CM (vocm 0.62 V) it is at V_DS,sat + 2.8 mV (tt), -3.6 mV (ss_cold) and
    -22.1 mV (ff_hot) already; dp (the boost's reference dref = vbcn - V_GS(M12)) moves M3's and M1's margins
    1 : 1 the other way. (ii) The cascode deeper in weak inversion gives nothing: M3, M4 at 64 um (32 fingers):
    -154.5 mV at ff_hot (was -154.1); at L 0.3: -144.3 (scratch runs as in note 15). (iii) The tail is short at no
    corner (M9 +6.5 mV at ss_cold); its L 4 serves cm_track and cm_hold_gain (note 2), so it was not changed. (iv)
    The PMOS loads at higher gm/ID belong to the CM-loop part (not changed here). (v) What the vbcn replica path
    can do is to place dref: M12 narrowed lowers it by a constant. M12 at 1 um (L 0.5): headroom -74.59 (tt),
    -85.35 (ss_cold), -126.87 mV (ff_hot, M3; was -154.1); lowv_hot unchanged at -132.4/-157.2/-118.6 (CMFB); dc_gain
    67.07/66.87/62.67 dB (ota_ac), gain_err 0.056% and gain_err_lowv_hot 0.128% at ss_cold (gain); the other rows
    were not run on it because note 17 does better at every corner. M12 at 0.6 um: headroom -112.91 mV at ff_hot (the
    CMFB's M4A the worst), but gain's transient .op failed at ss_cold (the input 46 mV in triode at vocm 0.62 V):
    rejected. All runs `signoff sim signoff/railtrim.toml BENCH --corner C --schematic`, 2026-12-25.
17. **Attempt 3: dref from a follower in moderate inversion (kept).** Cause: M12 (one finger of M3, 0.07 uA/sq) has
    the weak-inversion V_GS that falls fastest with temperature, so dp rose at ff_hot, where the cascode was the
    shortest. Change: M12 at 1 um, L 2 (0.58 uA/sq, still at M13's 0.29 uA): dp 32 mV lower at tt and ff_hot and 19 mV
    lower at ss_cold, where the input is the shorter device (scratch runs as in note 15). OTA's own worst device:
    -27.2 (M1, tt; was -56.0), -21.4 (M1, ss_cold; was -3.6), -98.0 mV (M3, ff_hot; was -154.1); at 1.08 V, 85 C the
    PMOS cascode M5 (-102.8/-92.6/-115.1 mV, unchanged). Rows (`signoff sim signoff/railtrim.toml BENCH --corner C
    --schematic [--samples 0]`, 2026-12-25): headroom -74.59 (tt), -85.35 (ss_cold), -112.91 mV (ff_hot; the CMFB's
    half-tail now the worst at every corner), lowv_hot -132.45/-157.24/-118.63 mV; dc_gain 66.78/67.22/60.93 dB;
    gain_err 0.053/0.054/0.125%; gain_err_lowv_hot 0.175/0.129/0.286%; cm_track 4.11 (tt), 3.77 mV (ff_hot);
    cm_track_lowv_hot 8.09/8.76/7.87 mV; settle 0.0037/0.0034/0.0024 mV and settle_lowv_hot 0.0048/0.0033/0.0067 mV; dm_pm
    87.4/87.1/86.5 deg; boost_pm 67.8/68.6/66.9 deg (main, same bench: 67.8 at tt and -180 at ff_hot; met at ff_hot now, M3 no
    longer at V_DS 5 mV on the low output); function 0.163/0.164/0.393 mV; idd 28.27 uA (tt; main 28.26). cm_track at ss_cold: the transient .op fails both with this
    change and on main without it (same run, M12 at 2 um L 0.5), so it was not measured. Cost: the bias replica's
    MRC (bias.sch, the vbp replica) still puts its input copy's drain at the old dref, so the replica's input is
    19-32 mV further from triode than the core's; cm_track at tt 3.42 -> 4.11 mV and cm_track_lowv_hot at tt 7.06 -> 8.09 mV (main against this change,
    same runs), inside the limit. Not rerun: the --samples rows (gain_err_mc, cm_track_mc).
18. **Not built here (CM-loop part's devices): what headroom needs next.** (i) The CMFB's half-tails at about W/L 1
    (M3A-M4B and MEG at 4 x 1 um, L 4; scratch run as in note 15 on note 17's design) lose their shortfall, but the
    pair copy MEP, whose drain is their gate vbl, then goes short by -151.7 (tt), -76.5 (ss_cold), -258.3 mV
    (ff_hot): the half-tails' reference needs another topology (MEP's drain off vbl, e.g. a level-shifted diode),
    not only new sizes. (ii) At 1.08 V and 85 C the PMOS loads M7, M8 (6 um, L 2, 8 fingers: W/L 3, V_DS,sat
    0.18-0.23 V) and the cascodes M5, M6 (0.12-0.16 V) need more than the 0.31 V left above a 0.77 V output; raising
    vbcp alone (scratch: the bias cell's MD at 0.8 um) moves M5 from -115.1 to -60.5 mV at ff but puts M7 at -9.6 mV
    at tt, 1.2 V: the loads need a higher gm/ID (W/L about 12, with the replica MRL and MLR) before vbcp is re-centred.

### Integration (lead): benches on the drawn core

I1. **headroom gave no figure on the extracted core.** Cause: it read each device's V_DS,sat by its schematic name
    (@n.xdut.x1.xm1...), and the extraction renumbers devices per finger. Fix: headroom is a command bench
    (benches/headroom.py) that writes the device list from the netlist it is given (benches/core_devices.py: on the
    extraction every finger, named with the schematic device it belongs to by its nets; dummies left out); on the
    schematic and on the extraction it gives the same least margin (1.86 mV at tt before the redesign: signoff sim
    headroom, tt, both netlists, 2026-12-25).
I2. **boost_loop refused the extracted core (no `ota` subcircuit).** Fix: the bench flattens the core it is given
    and cuts each loop at the gates that its net drives (every finger of M3 on x1_gcp). On the old core the
    extraction gave 75.3 deg against 81.5 on the schematic (signoff sim boost_loop, tt, 2026-12-25).
I3. **The CMFB's control stack (ctl_o -> M8 -> k -> MSF) is a new local loop with no stability bench.** Fix:
    boost_loop measures it too, at M8's gate, with the CM loop open above 1 Hz (an inner loop is shown stable with
    the outer one open; cm_loop measures the CM loop with the stack closed inside it). Measured with the CM loop
    closed, its low-frequency gain is -21 dB (the CM loop holds ctl_o at DC), so the bench's sign test refused it:
    that run is why the loop is opened. 67.8 (tt), 68.6 (ss_cold), 66.9 deg (ff_hot), schematic (signoff sim
    boost_loop --schematic, 2026-12-25).
I4. **The whole macro's operating point failed on the extracted core at ss (settle's trim search, then cm_track at
    ss_cold, and cm_loop's full-scale hold case on the second-round CMFB).** Cause: ngspice's Newton iteration, gmin
    stepping and source stepping all failed on these netlists at one code or case or another, and the transient
    operating point stopped at "timestep too small"; a fix that helped one code moved the failure to another
    (16-bar resistors, then .nodeset alone, then gminsteps=100: codes 6, 5, 2 and 4 failed in turn; scratch runs of
    the failing decks, ss_cold, 2026-12-25). Fix: a start for the operating point (.nodeset: outputs at vocm, top
    plates at vicm) and rshunt = 1 TOhm from every node to ground in the whole-macro decks (macro_env.spice,
    benches/macro.py) and in cm_loop. rshunt draws 1 pA per volt: a floating top plate moves well under 1 uV in a
    hold, and x's DC level in cm_loop 0.1% (under the bench's 20 mV guard; measured later at 3.1 mV at ss_cold, not
    0.1%: note S2 of "Hold operating point on the extraction"). With it the failing decks converged
    (code 6 at ss, 27 C: IDD 23.3037 uA against 23.3033 uA with .nodeset alone, where that converged), settle is met at
    ss_cold on the extraction (0.0072 mV, settle_lowv_hot 0.0061 mV: signoff sim settle, ss_cold), cm_track at
    ss_cold gives 5.83 mV (schematic) and cm_pm at ss_cold 75.1 deg (schematic; signoff sim, 2026-12-25).

I5. **What the whole run on the extracted core (signoff run signoff/railtrim.toml in the work tree, 2026-12-25) found
    that the schematic runs had not.** (i) cm_track_mc 4.9-21.0 mV over 8 seeds (schematic 2.82-8.58 mV) while the
    systematic part agrees (3.66 against 3.02 mV at tt): the extraction's mismatch draws differ; not analysed yet.
    (ii) At ss_cold the hold configuration's operating point on the extraction settles x's CM at 0.618 V (cm_loop
    refuses, dm_loop's +full-scale case reads positive feedback); the schematic converges there. (iii) The control
    stack's loop on the extraction read a crossing phase above its low-frequency phase (a "margin" of 430 deg, zero
    output, tt and ff_hot); boost_loop now refuses a margin above 180 deg. (iv) headroom's worst device became MEG2,
    the lower device of the half-tails' reference stack, which works below V_DS,sat by design (the bench judges
    devices, not stacks). Each stays in signoff/pending with its figures.
I6. **The layout table followed the second round (MLR as a stack of three, MEG of two, M12 at 1 um, L 2).** Three
    devices, three inner nets (lr1, lr2, eg) and their places in the CMFB rows (MLR2 and MLR3 mirrored in the PMOS
    row, MEG and MEG2 mirrored in the half-tail row) were added to layout/core.tcl; DRC and LVS clean, 18787 um2
    (signoff run signoff/core.toml --only drc,lvs, 2026-12-25); docs/core-layout.png redrawn (make layout-png).
I7. **CI took 55 minutes on 8 cores against the 30-minute aim** (the clean-clone CI after stop 8: 3322 s). Timed
    one bench at a time at ss_cold on the extracted core (signoff sim ... --corner ss_cold --samples 0, 2026-12-25,
    the machine shared with three helpers' runs): function 419 s, cm_loop 298 s, dm_loop 303 s, settle 578 s, gain
    121 s, trim 80 s (after the change below), cm_track 149 s, sfdr 1368 s (run at ss_cold; its row holds tt only). Of a whole-macro code run
    (one code of a trim search), the operating point took 8.9 s and its 3 us transient the rest of about 20 s
    (`rusage`, a scratch copy of the settle bench's code-0 deck, ss_cold). Cause: every trim search (trim, settle,
    settle_lowv_hot, make ratio; 3 + 8 + 6 + 1 searches a run) ran sixteen decks, each with its own operating point
    and a transient at a 2 ns step. Fix: benches/macro.py's sweep_codes runs one transient from one operating point
    with the code bits stepping every 3 us (each code averaged over the last 1 us of its window, as before), at a
    10 ns step. At ss_cold the currents agree with the sixteen fresh runs within 4 ppm (idd 21.42298 against
    21.42304 uA at code 8), a 2 ns step gives the same figures to 7 digits, and the search takes 62 s in place of
    about 320 s (scratch runs of the same deck, ss_cold, 2026-12-25); trim at ss_cold then ran in 80 s and picked
    code 3, bias_err_pct 0.514 % (signoff sim trim, ss_cold).
    The whole-macro transients of function, gain and sfdr ran at a 0.5 ns maximum step; at 2 ns (the step control
    still shortens it at every clock edge) gain's figure moved by 3e-5 % (0.051020 against 0.051053 %; 74 s against
    114 s), function's gap_ns by 0.0014 ns and max_err_mv by under 0.0001 mV (3.5 against about 7 minutes), and sfdr's
    sfdr_db by 0.014 dB (58.286 against 58.272 dB; 845 s against 1368 s): scratch copies of each deck at ss_cold on the
    extracted core, 2026-12-25. Those three benches now step at 2 ns. settle keeps 0.5 ns: it is the row that reads
    microvolts (err_mv 0.0066 mV at 0.5 ns, 0.0067 mV at 2 ns, same scratch runs), and its saving was not clear.
I8. **dc_gain at ss_cold on the extracted core came from ngspice's transient fallback** (signoff's note "an operating
    point converged only by ngspice's transient fallback" on ota_ac in the clean-clone CI at 1a95918). Cause: Newton,
    gmin and source stepping failed on the deck's .op there, and the 10 us transient op left its 1 GOhm / 1 F DC loop
    unsettled (fb at 0.39 uV while the output difference was -4.1 mV; a scratch copy of CI's deck with `save all`).
    Fix: ota_ac runs through benches/from_track.py as cm_loop and dm_loop do (run 1 the deck's own circuit, run 2 from
    every node of it; with --newton, which ota_ac alone uses, a run 2 that still needs the fallback fails), and
    reads the deck's schematic probe xdut.x1.tail as the flat extraction's xdut.x1_tail. Run 2 converged by Newton at every corner; the figures did not
    move: 67.601 (tt), 67.987 (ss_cold), 63.143 dB (ff_hot), as in CI (signoff sim ota_ac at each corner, 2026-12-25).
I9. **cm_hold_gain after three recorded attempts: 13.8 (tt), 8.7 (ss_cold), 16.7 dB (ff_hot) against 20** (the
    clean-clone .ci/run at commit 1a95918, extracted core). The attempts: (1) longer tails, M9 and its copies at L 8,
    then M8, M10 and M11 too (cm part, note 13: 13.6-18.0 dB, but gain_err at ff_hot or cm_pm failed); (2) the main
    tail referenced through its own x-tracking stack, at the idea's bound g_ds,M9 = 0 (session 3, B3: 18.4 (tt),
    21.7 dB (ff_hot) at full scale on the extraction, 14.8 dB at ss_cold on the schematic); (3) the main tail at L 8
    with M13, MA2 and MRT, kept for mismatch (session 3, S2: the figures above). Analysis: in hold
    T = (G_cm - beta g_ds,split) / (beta (g_ds,split + g_ds,M9)), and at full scale the CMFB pairs lose 2.8 (tt) to
    4.2 dB (ss_cold) of G_cm; so even a perfect main-tail reference leaves tt and ss_cold short, and the split tail's
    g_ds stays in both terms (its L gates the ctl pole). What would reach 20 dB at every corner is both a G_cm that
    holds at full scale (a wider linear range of the CMFB pairs) and a tail g_ds well below today's (a cascoded tail,
    whose headroom is already short: DR14). Not built; the row stays in signoff/pending with this figure.
I10. **Two clean-clone CIs after the merges failed on the faults check, each for a cause of this session.** (i) At
    abdee50 both cm_sign faults errored: the patch's cmfb.sch hunk no longer applied to the schematic redrawn with
    wires. Fix: the hunk now replaces the wire from M7's gate to the do bus with a dr label; the patched core netlist
    equals the one that CI caught at 1a95918 (paths aside; a scratch worktree of each commit with the patch applied).
    (ii) At 43d9595 cm_sign_pm caught nothing: the Newton-only rule of note I8 then held for cm_loop too, and on the
    faulted (wrong-sign) circuit at ss_cold Newton found no hold operating point, so cm_loop exited without a figure,
    which is no catch. Fix: the rule is from_track.py's --newton, used by ota_ac only; cm_loop and dm_loop keep their
    own guards. The faulted cm_loop at ss_cold then printed pm_deg -180 (a scratch worktree with the patch, signoff sim
    cm_loop --corner ss_cold, 2026-12-25).

### Local loops and hold CM loop gain on the extraction (issue 6, session 3)

Runs: `signoff sim signoff/railtrim.toml BENCH --corner C --samples 0` (extracted core unless `--schematic`),
2026-12-25; "scratch" runs are ngspice on copies of the decks that those runs wrote (same netlists and corner headers),
in /tmp, with the change named.

B1. **boost_loop refused the control stack's loop (c) on the extracted core at tt and ff_hot: a crossing phase of
    250.4 deg above its low-frequency phase (zero output), printed as -180.** Not the cut: every one of M8's 8
    fingers gated by ctl_o moves to by_c, the nets keep their names on the extraction (x2_k, x2_d8, ctl_o), and the
    schematic reads the same loop with the same cut. T of loop c from 1 Hz to 1 GHz (scratch, tt, the bench's
    zero-output and +full-scale loop-c decks, 40 points a decade): on both netlists 52.3-53.0 dB flat up to about
    30 kHz, crossing 0 dB at 19.2 MHz (extracted) and 28.9 MHz (schematic). On the extraction T has a sharp peak,
    66.4 dB at 158 kHz (13.6 dB above the flat gain; the schematic has a 1.4 dB bump there), through which the phase
    rises by 180 deg at zero output and falls by 180 deg at +full scale; above 250 kHz the two cases are one curve,
    360 deg apart, so the crossing phase 250.4 deg is -109.6 deg: a 70.4 deg distance from -1 in both. Cause: the peak
    is a pole pair of the cut circuit, in which both the stack and (by the bench's design, ctl_i held) the CM loop are
    open, so that k and the output CM are both high-impedance nodes. The pair involves the bias nets: holding vbp or
    vbn with 1 uF removes it (scratch AC runs of the cut circuit); k's wiring couplings on the extraction (6.2 fF to
    vbcn, 2.3 fF to the tail node, 1.8 fF to vbn, 2.8 fF to do) tip it into the right half-plane (with those four
    set to zero the phase falls through it and the margin reads 68.5 deg). Transients (scratch, tt, zero output, 20
    nA for 1 us into both outputs): with M8's gate held at its operating point (the cut circuit) the circuit
    oscillates at 175 kHz (ctl 435 mV p-p, output CM 6.4 mV p-p, sustained from 10 to 60 us); with loop c closed
    (the circuit the bench must show stable) the kick has died within 10 us (ctl swing under 0.1 uV after 10 us). So
    the cut circuit has P = 2, T passes 180 deg while |T| is above 50 dB and encircles -1 twice counter-clockwise,
    N = -2: the closed loop is stable, and the rule "a crossing phase above the low-frequency phase is not a margin"
    held only for a stable cut circuit. Not a defect of the drawn circuit: in the whole circuit the stack holds k
    (crossing at 19 MHz) and cm_loop measures the CM loop with the stack closed. Fix (bench): the margin is T's phase
    distance from -1 at its crossing, 180 - |ph| with ph wrapped into (-180, 180] (equal to the old 180 + ph
    whenever that lay within 0..180), and it counts only if the closed loop settles: every injection at 0, a 10 nA,
    100 ns kick into the loop's node, whose response must swing 40 dB less from 30 to 40 us than from 2 to 12 us
    (decay_<case>_<loop>_db); otherwise -180. With M8's gate held during the check (scratch, tt, zero output) the
    response grows instead (+23.7 dB) and the loop is refused. boost_pm on the extraction: 70.42 (tt), 69.70
    (ff_hot), 71.23 deg (ss_cold), each the control stack's loop (71.23-73.82 deg over the cases at ss_cold); the
    boost loops p and n 72.5-84.3 deg; every kick response 95-136 dB down (boost_loop at each corner, extracted
    core; before B4). On the schematic the rule changes nothing: 67.79 (tt), 68.59 (ss_cold), 66.91 deg (ff_hot), as before
    (boost_loop --schematic at each corner).
B2. **The first form of that check refused loop c at ss_cold: its swing fell only 29.7 dB.** Cause: in the CM-open
    copy at ss_cold the operating point drifts by about 1 uV/us, with or without the kick (scratch transient of
    200 us: the kick's own response has gone within 0.5 us; the drift, 0.4 uV/us on the output CM, runs from t = 0).
    Fix: the check reads the kick's own response, the kicked run less a run without the kick on one 10 ns grid:
    -108.9 dB for loop c at ss_cold, zero output (scratch), pm 71.2 deg.
B3. **cm_hold_gain (>= 20 dB) stays missed; the pending row's next step (the main tail referenced through its own
    x-tracking stack, like M8) has a ceiling under 20 dB at tt and ss_cold.** Attempt, at the idea's bound: M9's drain
    held at the tail node's DC level and its current copied into the tail by a controlled source, so that
    g_ds,M9 = 0 above 0.2 nHz, which no real tracking stack can beat (scratch cm_loop runs, schematic core, the
    same change in every copy of the core in the deck). Hold loop gain at 10 kHz, zero / full-scale output:

    | corner  | as built (dB)  | g_ds,M9 = 0 (dB) | G_cm zero / full scale (uS) | cm_pm as built / bound (deg) |
    |---------|----------------|------------------|-----------------------------|------------------------------|
    | tt      | 15.48 / 12.38  | 21.41 / 18.31    | 22.5 / 16.3                 | 74.1 / 73.8                  |
    | ss_cold | 13.70 / 8.90   | 19.62 / 14.79    | 20.5 / 12.6                 | 75.1 / 74.7                  |
    | ff_hot  | 17.22 / 15.66  | 23.17 / 21.60    | 25.7 / 21.9                 | 72.5 / 72.1                  |

    On the extracted core (scratch runs of the deck that `signoff sim ... cm_loop --corner tt` wrote, the corner's
    model and supply lines changed for ff_hot; the 16 fingers of M9 changed alike): as built 15.58 / 12.50 (tt) and
    17.33 / 15.77 dB (ff_hot), bound 21.51 / 18.41 and 23.27 / 21.71 dB, cm_pm 71.2 -> 70.8 and 68.6 -> 68.1 deg; at
    ss_cold the bench gives no figure on the extraction: as built its hold cases' .op leaves x's CM at 0.618 V
    (railtrim:spec:cm_pm), and with the change already the track case's .ac ran at another operating point.
    The main tail's g_ds is worth 5.9-6.0 dB at every corner, as note 6's T = (G_cm - beta g_ds,split) /
    (beta (g_ds,split + g_ds,M9)) predicts with g_ds,M9 = g_ds,split; the full-scale case, which the row takes, is
    still 1.7 (tt) and 5.2 dB (ss_cold) short, because the CMFB pairs lose G_cm at +-0.15 V per side (-2.8 dB at
    tt, -4.2 dB at ss_cold). Not built: a real stack reaches less than the bound, costs about 1.6 uA (note 6;
    idd 28.28 uA on the extraction against 30) and adds a local loop of its own. What the row needs besides: the
    CMFB's G_cm held at full scale (its pairs' linear range over +-0.15 V: pair current and degeneration; not
    changed here), or a smaller g_ds,split, whose gate area on ctl costs cm_pm (notes 12 a, 13).
B4. **Loop c's CM-open copy had lost the split tails' gate load on ctl_o.** Cause: holding ctl_i (the bench's way to
    open the CM loop) takes the 16 split-tail fingers' gates off the stack's output, although the circuit whose
    stability loop c must show (the one whose CM loop cm_loop cuts between ctl_o and ctl_i) keeps that load on
    ctl_o. Fix (bench): that copy of the core carries a dummy of each device gated by ctl_i, its gate on ctl_o and
    its drain held at its net's DC level (benches/boost_loop.py, ctl_i_load), so the load is there and the split
    current is not. Loop c then crosses at 8.3 MHz instead of 19.2 (scratch, tt, zero output) and boost_pm on the
    extraction is 68.98 (tt), 66.99 (ff_hot), 70.79 deg (ss_cold), each the control stack's loop (68.98-69.04,
    66.99-67.04, 70.79-75.34 deg over the cases), the boost loops p and n unchanged at 72.5-84.3 deg, every kick
    response 89-136 dB down (boost_loop at each corner, extracted core); on the schematic 69.57 (tt),
    67.31 (ff_hot), 71.46 deg (ss_cold) (boost_loop --schematic at each corner).

### Hold operating point on the extraction (issue 6, session 3)

Runs: `signoff sim signoff/railtrim.toml BENCH --corner C --samples 0` on the extracted core unless a note says
`--schematic` or names a scratch run (a copy of the bench's deck and netlist from build/signoff, run by ngspice in
/tmp), 2026-12-25.

S1. **At ss_cold the hold cases of cm_loop and dm_loop sat at x CM 0.618 and 0.615 V on the extracted core (I5 ii).**
    Reproduced before the fix (cm_loop and dm_loop, ss_cold): every .op of both decks, the track case's too, failed
    Newton's iteration, dynamic and true gmin stepping and source stepping, and ended in ngspice's transient op; cm_loop
    h0 read x CM 0.618093 V with its DC loop 1.57 mV off and was refused, hf ran at 15.3 mV instead of 0.3 V
    (pm_deg -180); dm_loop's zero case read x_cm_v 0.6154 V. Cause, three ngspice facts (scratch runs, ss_cold):
    (a) an .op always starts anew: its first iteration initialises every device's junctions and ignores the last
    solution (a second .op of the converged bias cell alone ran gmin and source stepping again), so the bench's
    "first .op with s_bp closed gives the next its start" never did, nor the thirds of the full-scale step;
    (b) ngspice 45's transient-op defaults (optran 1 1 1 100n 10u) override `.options gminsteps/srcsteps`, so the
    tries of note 11 (gminsteps=100) ran the same steps; (c) the transient op starts from what the failed source
    stepping left and runs 10 us, while x's DC path (1 GOhm on about 1 pF) needs about 1 ms: x keeps the junk.
    Not a second state of the circuit: Newton started from the transient op's hold state (x CM 0.6158 V, every node
    as .nodeset) converged at once to x CM 0.69994 V in the deck without rshunt, and to 0.696816 V, the point that
    the track start reaches, in the deck with it. The schematic's .op converged by source stepping, which on these
    netlists converges or not with small changes (in a copy without the G_cm copy and with `optran 0 20 1 100n 10u 0`
    it converged on the extracted t0 and hf cases and failed on h0). Node by node at the hold point h0, ss_cold, after
    the fix: schematic against extraction x CM 0.697505 / 0.696816 V, od 0.739 / 0.737 mV, the same bias (the bias
    cell is schematic in both); cm_pm t0 75.11 / 72.38 deg, h0 87.78 / 85.00, hf 104.44 / 104.02 deg.
    Fix: the hold benches start from the state the circuit reaches the hold from. benches/from_track.py (cm_loop and
    dm_loop are command benches now) runs the deck's circuit once in track (trk = 1; dm_loop's hold_static.spice has
    hs_trk = 1 for it: x held at vicm by s_bp, outputs shorted, no floating node; solved at every corner) and gives
    the deck every circuit node of that state as a .nodeset; each case's Newton iteration then converges from it
    (no stepping, no transient op at ss_cold; a .nodeset is released once the iteration converged, and x's DC path
    still sets x). cm_loop drops its dead s_bp-closed .op and the thirds; dm_loop refuses a margin (-180) when a
    case's x CM is more than 20 mV from vicm, as cm_loop does. Fault: the copy with cm_sign_pm fails cm_pm on the
    sign at every corner (-180 deg; Re T at 10 Hz -0.0006, -0.0033, -0.0011 at tt, ss_cold, ff_hot; signoff run
    --only faults), but that run's faults check errored: its clean baseline, every spec row on the clean tree, had
    not finished after 60 minutes (3705 s), so signoff gave no verdict (signoff/pending).
S2. **rshunt moves x more than I4 said.** With 1 TOhm per node the hold point's x CM is 0.696816 V at ss_cold, against
    0.69994 V in the same deck without rshunt (scratch runs): 3.1 mV, not "0.1%, under 1 mV", and the held od at
    h0 0.737 against 0.040 mV; 0.697085 V at tt. At ff_hot x CM is 0.713386 V, 13.4 mV above vicm: at 85 C the
    switches' junction leakage into x (pA) flows through the bench's 1 GOhm DC path, 6.6 mV inside the 20 mV guard.
    In a real hold of 480 ns, 13 pA moves 1 pF by about 6 uV; the bench's DC path, not the circuit, turns it into
    mV. What rshunt moves in cm_loop at ss_cold (the same deck and track start without it, scratch runs): pm_deg
    72.38 with and without (t0), h0 85.00 against 84.61 deg, hf 104.02 against 103.14 deg, hold_gain_db 8.94 against
    9.27 dB, x CM 0.696816 against 0.699944 V; without rshunt every case still converged by Newton from the track
    start. Kept for now (one include for every bench, task of this session); next: leave rshunt out of the hold
    benches once they converge without it at tt and ff_hot too (not run). DR7's "x CM 0.700 V +- 1 mV" in dm_loop
    no longer holds as written (0.697 V at tt).
S3. **The operating point's start was written three times (macro_env.spice, benches/macro.py, cm_loop.sp) and
    hold_static.spice had a fourth without rshunt.** Fix: benches/include/op_start.spice (rshunt and a subcircuit
    op_start that holds the .nodeset of outputs at vocm -/+ od/2 and top plates at vicm, connected to each bench's
    own nets); all four use it. hold_static.spice thereby gains rshunt (dm_loop, noise, boost_loop). Check: settle
    0.0066 mV at ss_cold and settle_lowv_hot 0.0058 mV (signoff sim settle --corner ss_cold; code 3), converged;
    after the change at tt: noise 216.34 uVrms (x_cm_v 0.69709 V; 217.0 in signoff/pending before), boost_loop p
    75.5-76.8, n 72.5-74.0, c 70.4 deg with the zero case's c still refused (-180, railtrim:spec:boost_pm); function
    max_err_mv 0.1557 mV at tt (the faults run's clean baseline).
S4. **Figures on the extracted core after S1 (signoff sim, --samples 0):**

    | bench | tt | ss_cold | ff_hot |
    |---|---|---|---|
    | cm_loop pm_deg (worst case, t0) | 71.23 | 72.38 | 68.61 deg |
    | cm_loop pm h0 / hf | 81.54 / 93.43 | 85.00 / 104.02 | 77.39 / 84.08 deg |
    | cm_loop hold_gain_db (hf) | 12.50 | 8.94 | 15.77 dB |
    | cm_loop p2_ratio | 1.88 | 1.98 | 1.69 |
    | dm_loop pm_deg (zero / pos / neg) | 86.67 / 86.79 / 86.77 | 86.15 / 86.68 / 86.66 | 86.01 / 88.27 / 88.04 deg |

    cm_pm and dm_pm are met at every corner on the extraction. cm_hold_gain stays missed (now measured at ss_cold).
    p2_ratio on the extraction is under DR22's 2.2 at every corner (2.37 on the schematic at ss_cold): not a row,
    and not analysed in this session.

### Held CM under mismatch on the extraction (issue 6, session 3)

Runs are `signoff sim signoff/railtrim.toml BENCH --corner C` on the extracted core, 2026-12-25, unless a note says
`--schematic` or names a scratch run. Scratch runs: ngspice on the decks and cells that those signoff runs wrote, with
a copy of the kit's nominal MOS wrapper (sg13g2_moslv_mod.lib) that adds per-instance offsets of V_T (delvto), W and L,
zero unless set; nothing of the kit or of the project was changed.

S1. **cm_track_mc 4.9-21.0 mV over the 8 seeds at tt on the extracted core, 5 of 8 over 10 mV (2.82-8.58 mV on the
    schematic).** Analysis (scratch): the output CM of the whole macro in the track state (the .op of cm_track's deck:
    s_rst shorts the outputs, x at vicm), started from a nodeset of the nominal solution, with each device's fingers
    on the extraction shifted together by 1 mV of V_T, 4 nm of W or 2 nm of L, one at a time, for every core device
    and every bias-cell device (98 groups). Checks: (i) linear and complete: the draws of seed 8, read finger by
    finger from its deck (delvto, w, l), predict a 14.11 mV shift of the track-state CM, and the deck gives 14.13 mV;
    (ii) from track to hold: the same shifts in cm_track's transient (vocm 0.60 V) move the held CM by 0.93 times
    the track figure at zero output and by 1.17-1.31 times at full scale (G_cm falls with swing), except the CMFB pair
    devices (0.92) and the half tails (1.5-2.5 at full scale). Budget, 1 sigma of CM in mV, track state, tt
    (V_T by the area law; W and L per device on the schematic, per finger on the extraction, as the kit draws them):

    | group (device, cell) | dCM/dV_T | V_T | W (extr. / sch.) | L (extr. / sch.) | total |
    |---|---|---|---|---|---|
    | M8 control device (cmfb), 8 x 1 x 4 um | -3.26 | 2.25 | 0.27 / 0.09 | 0.02 / 0.06 | 2.27 |
    | split tail M10 + M11 (ota) | 3.31 | 1.61 | 0.19 / 0.07 | 0.01 / 0.04 | 1.63 |
    | main tail M9 (ota) | 3.26 | 1.59 | 0.19 / 0.05 | 0.01 / 0.06 | 1.60 |
    | replica tail MRT (bias) | -3.26 | 1.59 | 0.05 | 0.06 | 1.59 |
    | diode M5 (cmfb), 2 x 1 x 4 um | -1.61 | 1.25 | 0.47 / 0.33 | 0.06 / 0.09 | 1.34 |
    | loads M7, M8 (ota), each | -1.93 | 1.22 | 0.31 / 0.11 | 0.06 / 0.17 | 1.26 |
    | replica load MRL (bias) | 1.91 | 1.21 | 0.11 | 0.17 | 1.23 |
    | MC8 (cmfb), 0.4 x 0.2 um | -0.08 | 1.09 | 0.05 | 0.10 | 1.10 |
    | MLR, MLR2, MLR3 (cmfb) | 0.98, 0.55, 0.43 | 1.02, 0.57, 0.44 | 0.17 / 0.10 each | 0.03 / 0.06 | 1.28 (RSS) |
    | pairs M1a, M2a, M1b, M2b (cmfb), each | +-0.49 | 0.94-0.97 | 0.07 / 0.05 | 0.01 | 1.92 (RSS) |
    | mirror M7 (cmfb), 4 x 1 x 4 um | 1.66 | 0.91 | 0.34 / 0.17 | 0.05 / 0.09 | 0.97 |
    | MEG, MEG2 (cmfb) | -0.76, -0.37 | 0.74, 0.36 | 0.50 / 0.35, 0.51 / 0.36 | 0.01 | 1.09 (RSS) |
    | half tails M3a, M4a / M3b, M4b (cmfb), each | 0.42 / 0.15 | 0.58 / 0.20 | 0.54 / 0.19 | 0.01 | 1.18 (RSS) |
    | MRI (bias); input devices M1, M2 (ota), each | -0.08; 0.08 | 0.77; 0.75 | 0.03 | 0.10 | 1.31 (RSS) |
    | **all 98 groups (RSS)** | | **5.40** | **1.40 / 1.07** | **0.28 / 0.41** | **5.59 (schematic 5.52)** |

    Cause: the per-finger draws of W and L do not explain the spread (W and L together are 1.43 mV of 5.59; on the
    schematic 1.15 of 5.52): the two netlists have the same budget. They differ in the draws: a seed hands its random
    numbers to the devices in the order ngspice expands them, and the extraction has other instances in another
    order, so every device of the macro (core, bias, sampler, logic) draws another value. The schematic's eight seeds
    fell low: their track-state CM (scratch op of each seed's deck with the schematic core in place of the extraction; that it
    draws as signoff's own schematic run does was not checked) spans -5.85 to +3.39 mV,
    RMS 3.2 mV against a sigma of 5.5; the extraction's eight held values at zero output had an RMS of 8.1 mV against
    5.2. With sigma about 7 mV in hold at full scale and up to 3.7 mV of systematic error, the row (every one of 8
    samples <= 10 mV) failed on either netlist in expectation. What sets sigma: V_d = I_split / G_cm (0.18 V at zero
    output, about 0.24 V at full scale) times the sigma of three ratio chains: (a) the control mirror (cmfb M8 against
    the split tail, the CMFB's M5 : M7, M8's replica MC8): 3.4 mV; (b) the replica path (M9 against MRT, the OTA loads
    against MRL): 3.1 mV; (c) the CMFB's reference and pairs (MLR, MEG, half tails, pairs): 2.8 mV; the rest (mostly V_S through MRI, M1,
    M2 and the tails' g_ds) 1.3 mV. The devices of
    (a) gate the CM loop's inner nodes (ctl: M8 and the split tail; do: M5, M7): four times their area would put those
    poles at a quarter of their frequency, below the 2.2 f_u,CM that the loop needs. (b) and most of (c) have static
    gates (vbn, vbp, vbl).
S2. **Redesign: the static-gate devices of (b) and (c) at four or two times their area, each at its old W/L and
    current.** (i) The OTA's load finger 1.5 x 4 um (was 0.75 x 2 um): M7, M8 (8 fingers), the replica load MRL (bias),
    the MLR stack (cmfb, 3 x 3 fingers) and the boost tails M14, M19 (half a finger, 0.75 x 4 um). (ii) The main tail
    M9 at L 8 (16 x 1 um, W kept, so each split tail device stays at half its width), with its copies M13 (ota), MA2
    and MRT (bias): twice the area and a lower gm/ID (14.3, was 17.8; V_DS,sat 0.150 V at tt, scratch op on the
    schematic). (iii) Tried and not kept: the CMFB pairs and MEP at 2 x 2 x 4 um (was 2 x 1 x 2), the same W/L: the
    pairs' RSS would fall from 1.92 to about 1 mV, but cm_track at 1.08 V, 85 C rose at full scale from 5.77 to
    9.24 mV (tt process, schematic; a scratch copy of the same deck with the old pairs gave 5.77) and to 9.33 mV on the
    extraction (row cm_track_lowv_hot, signoff sim cm_track --corner tt, extracted): too close to the limit.
    An earlier round's note (12 b) had M9 at L 8 failing gain_err at ff_hot (1.11%); on today's core it gives 0.154%
    (signoff sim gain --corner ff_hot --schematic; gain_err_lowv_hot 0.294%).
    Layout: the table of layout/core.tcl (M7, M8, M9, M13, M14, M19, cMLR, cMLR2, cMLR3); DRC and LVS clean, 22685 um2
    (was 18787; the tail array at L 8 sets the width) (`make layout && signoff run signoff/core.toml --only drc,lvs`).
S3. **Runs on the redesigned core (extracted unless said, 2026-12-25).** The budget of S1 rerun on it (scratch, same
    method): 4.72 mV (schematic draws 4.65), V_T 4.53, W 1.31, L 0.20; M9 and MRT 0.90 mV each (were 1.60, 1.59),
    the loads M7, M8 0.62 each and MRL 0.60 (were 1.26, 1.26, 1.23), the MLR stack 0.60 RSS (was 1.28), the input
    devices 0.65 each and MRI 0.54 (were 0.76, 0.77: less of M9's g_ds). What is left is (a), 3.4 mV (cmfb M8 2.26,
    split tail 1.62, cmfb M5 1.33, MC8 1.10, cmfb M7 0.97), and the CMFB's pairs, MEG and half tails (2.5 mV RSS).
    - cm_track_mc 2.153-7.760 mV over the 8 seeds, all within 10 (signoff sim cm_track --corner tt; samples 2 and 3
      the largest, -7.76 and -6.28 mV at full scale, vocm 0.62 V); cm_track 2.47 mV and cm_track_lowv_hot 5.79 mV at
      tt (same run). Margin: with sigma about 4.4 mV in hold at zero output and about 5.8 mV at full scale (budget
      times the factors of S1), these eight draws are on the low side (RMS 3.3 mV at zero output, vocm 0.60 V): another
      set of seeds can still put a sample over 10 mV. The row is met as the specification runs it, not with 3 sigma.
    - cm_track 6.21 (ss_cold), 3.05 mV (ff_hot); cm_track_lowv_hot 6.68 (ss), 5.04 mV (ff) (signoff sim cm_track
      --corner ss_cold / ff_hot --samples 0).
    - cm_loop at tt: cm_pm 71.16 deg, f_u,CM 1.80 MHz, p2 3.42 MHz (p2_ratio 1.92), hold_gain_db 13.83 (was 12.5 with
      M9 at L 4), G_cm 22.6 / 16.4 uS at zero / full-scale output (signoff sim cm_loop --corner tt).
    - ota_ac at tt: dc_gain 67.60 dB, GBW 7.54 MHz (7.80 MHz on the first drawn core, integration notes: the loads'
      wider fingers add drain capacitance at pp, pn), tail V_DS 0.200 V (signoff sim ota_ac --corner tt).
    - gain_err 0.036% and gain_err_lowv_hot 0.102% at ss_cold (signoff sim gain --corner ss_cold); 0.154% and 0.294% at
      ff_hot on the schematic (S2).
    - settle 0.0068 mV at ss_cold (code 3) and settle_lowv_hot 0.006 mV (signoff sim settle --corner ss_cold).
    - trim/mirror_ratio.json regenerated (make ratio: 13.503-13.557 over the codes, about 0.2% under the old one);
      make ratio-check passes (0.000% from a fresh one).
    - gain_err 0.145% and gain_err_lowv_hot 0.270% at ff_hot (signoff sim gain --corner ff_hot); idd 28.19 uA at tt
      (signoff sim idd --corner tt; 28.27 before); cm_loop at ff_hot: cm_pm 68.72 deg, p2_ratio 1.73, hold_gain_db
      16.69 (was 15.8) (signoff sim cm_loop --corner ff_hot).
    - Not rerun: headroom (M9's V_DS,sat is 0.150 V at tt against 0.132 V at L 4; cm_track at ss_cold, where the
      tail is shortest, is met at 6.21 mV), cm_loop at ss_cold, dm_pm, boost_loop, noise, function, the trim rows.
S4. **The margin of cm_track_mc: other seeds fail.** Scratch runs of the same deck (cm_track's sample deck on the
    redesigned extraction, only its .option seed changed; ngspice, one run a seed, 2026-12-25), seeds 9-17 and 19:
    err_mv 4.70, 8.28, 5.00, 10.47, 5.55, 3.85, 8.36, 5.03, 17.87 and 2.74 mV: 2 of 10 over 10 mV (seeds 12 and 17,
    both at full scale, vocm 0.58 V). Over the 8 signoff seeds and
    these, the held CM at zero output (vocm 0.60 V) has a standard deviation of 4.5 mV over the 18 draws, as the budget
    (4.72 x 0.93 = 4.4 mV) predicts. So the row is met on its eight seeds, with no design margin: at full scale sigma is about 5.8 mV, and
    3 sigma plus the systematic part would need sigma <= 2 mV. What is left is the control mirror of (a), 3.4 mV, bound
    by the CM loop's inner poles (ctl, do), and the CMFB pairs (1.9 mV RSS), whose larger area cost cm_track at 1.08 V,
    85 C (S2 iii). Next steps, not built: more G_cm per split current (a smaller V_d) with the CM loop re-compensated,
    or the control mirror's area with the ctl pole moved by the control stack (the other part's CC and MSF), then the
    pairs at a geometry that keeps their V_GS.

## Issue 7: model, phase logic checks and flow, faults, datasheet

### Phase logic: bench, reset test and flow (issue 7)

What was built: `benches/logic_tb.sv` with its runner `benches/logic_tb.sh` (Icarus; OpenSTA writes the cells' SDF at
the typical, slow and fast std-cell Liberty, `benches/logic_sdf.tcl`, split per cell by `benches/logic_sdf.py`),
`benches/logic_reset.sv` with `benches/logic_reset.sh`, `flow/` (run.sh, config.mk, constraint.sdc, sta.tcl, keep.tcl,
make_tracks.tcl, fastroute.tcl) around the kit's stock ORFS flow, `tools/cell_models.py` (run-time copy of the kit
cells' Verilog models), the fault `tests/faults/logic_no_s_in_fb.patch`; command benches logic_tb, logic_reset, flow
and the [[fault]] logic_no_s_in_fb in signoff/railtrim.toml; make logic-tb, logic-reset, flow.

Figures (each `signoff sim signoff/railtrim.toml BENCH`, no corners, 2026-12-26; logic_tb and flow on the content of
95bd729, logic_reset on 9f0d44d's, unchanged since):
- logic_tb: failures 0, checks 8601 (typ 2887, slow 2683, fast 3031); least gap between a switch opening and its
  conflicting switch closing, in the cell models with the SDC's loads: 2.23 (typ), 3.51 (slow), 1.52 ns (fast
  Liberty, 1.32 V, -40 C). 2.2 s. The 20 ps glitches on each phase move no switch gate at any corner (a scratch copy
  of the bench printing every switch event, typ and fast SDF): the cells' inertial delays swallow them.
- logic_reset: unknowns 0 of 560 output checks (ten power-ups from x, five clock states, at once and one input at
  a time). 0.9 s. A scratch copy that leaves one copy's inputs unknown at power-up counts 8, so the count works.
- flow: route_violations 0, slack_slow_ns 0.597 (setup: the sampling edge, trk_e falling -> s_bp / s_bp_b, 0.40 ns
  against its 1 ns; hold 2.03), slack_fast_ns 0.331 (hold: the handover's feedback paths, 1.33 ns against their
  1 ns minimum; setup 0.80), every one of the 37 netlist cells in the routed block with its master. 41-45 s on 2
  threads, nearly all of it the stock flow.
- The fault logic_no_s_in_fb: logic_tb gives failures 234 (signoff sim logic_tb in a scratch copy of 9f0d44d, and
  again of 95bd729, with the patch applied by patch -p1 and make logic, 2026-12-26): s_fl conducts with s_in and s_rst, and the model flags
  the illegal phase state, in the cases "hld rises 5 ns before trk_e falls" and "hld rises 200 ns into the track",
  at all three Liberty corners. Not run: `signoff run` with the fault (CI runs it).

Notes (design and bench failures, cause, fix):
L1. **Icarus cannot compile the kit's cell models as shipped.** `sg13g2_stdcell.v` holds edge-sensitive specify paths
    with ifnone in some cells (a21o and others), which Icarus 13 refuses ("sorry: ifnone with an edge-sensitive path
    is not supported"), with or without -gspecify. Fix: `tools/cell_models.py` copies, verbatim and at run time, the
    models of the cells that the logic uses (none of which has such a path) into the run's folder.
L2. **The kit's cell models have no delays.** Every specify path of the ten cells is (0.0, 0.0): a bench on them alone
    orders events only by delta cycles, and its "gap" would read 0. Fix: OpenSTA writes SDF from the Liberty at each
    std-cell corner, with flow/constraint.sdc's loads (the TG gates from the sampler's sizes and the 10 fF wires of
    spice/railtrim.spice) and no derate; Icarus annotates it (-gspecify).
L3. **Icarus does not annotate into a generate scope.** With OpenSTA's SDF, 20 of the 37 cells (the delay cells, in
    g_dly[k]) were not found: Icarus reads the escaped '.' of `g_dly\[0\]\.u_in` as a divider, and cannot find the
    scope g_dly[0] when it is written plainly either. Fix: one SDF file per cell with an empty INSTANCE and one
    $sdf_annotate per cell on its hierarchical name (`benches/logic_sdf.py` writes both); the runner fails on any SDF
    message and when the number of annotated cells differs from the netlist's.
L4. **Verilator was not used.** It has no SDF annotation and ignores specify delays, so the gap checks would have
    nothing to measure; Icarus runs the model's real numbers and the annotated cells.
L5. **Bench error: s_bp's "phase ended" time.** The first run gave 81 failures "s_bp opens 990 ns after its phase
    ended": the check took the earlier of the last trk and trk_e falls, one of which was the previous period's. Fix:
    the first fall since both rose (benches/logic_tb.sh, 2026-12-26: 0 failures).
L6. **Bench error: a gap read across an overlap.** In the fault's copy the least gap still read 1.55 ns while s_fl
    overlapped s_in: the gap at s_fl's turn-on was taken from the last time s_in had opened, a period earlier,
    although s_in was on. Fix: a turn-on gap counts only with the conflicting switches open (else it is a failure).
L7. **Flow: unclocked paths have no worst slack.** The first flow run printed 0.0000 ns at both corners: OpenSTA's
    worst slack leaves out unclocked path-delay checks (set_max_delay / set_min_delay, the only constraints of this
    combinational block). Fix: flow/sta.tcl takes the least slack over find_timing_paths, and the runner requires
    the eight switch outputs and a nonzero number of paths.
L8. **Flow: kept cells looked missing.** OpenDB keeps the escapes in instance names (`g_dly\[0\].u_fl`), so the first
    check reported the 20 delay cells missing; compared with the escapes removed, all 37 are there. They are kept by
    set_dont_touch before the floorplan's repairs (flow/keep.tcl) and no port buffers (DONT_BUFFER_PORTS), so the
    routed block holds the same netlist as the SPICE.

L9. **The first sampling-edge constraint held the wrong edge.** It held trk_e -> s_bp, s_bp_b to 2 ns on both edges;
    its worst path (0.83 ns at slow) was trk_e rising -> s_bp rising, s_bp closing at the start of the track, while
    the sampling edge (trk_e falling) took 0.40 ns, and trk -> s_in took 0.68-0.93 ns: "trk_e -> s_bp the shortest
    path" held only for the falling edge. Fix: the falling edge alone, held to 1 ns; the rising edge under the
    common 5 ns (flow run 1: slack_slow 1.167 ns; now 0.597 ns on the sampling edge).
L10. **The held-output check first compared with the input, 0.5% + 0.6 mV wide.** It now compares with the model's
    own target for the sampled input (its GAIN, OFFSET_MV, CM_DM_GAIN, CM_ERR_MV read from the instance) within
    settle's 0.6 mV. A scratch copy of the bench that moves the input 3 ns before the sampling edge instead of after
    fails every held-output check (typ SDF, 2026-12-26), so the check sees a late sample.

Constraints (flow/constraint.sdc): every phase-to-switch delay <= 5 ns, the sampling edge trk_e falling -> s_bp,
s_bp_b <= 1 ns (the shortest path: one inverter and one gate), and, as a hold-type check, each feedback path of
the s_in <-> s_fl handover >= 1 ns. That last check is the logic's own share of the non-overlap at the Liberty
corners; the >= 1 ns gap at the TG gates is the transistor-level row phase_gap (1.28 ns at ff, 0 C, 1.32 V). At the
fast Liberty (1.32 V, -40 C, faster than any locked corner) it has 0.33 ns of slack with the 5% derate.

### Datasheet and plots (issue 7)

1. cm_loop's first curve file failed the bench. Cause: `wrdata cm_loop_t_$c.txt` inside the case loop; ngspice reads
   `$c.txt` as one variable named `c.txt` ("Error: c.txt: no such variable"), and `${c}` is not expanded either, so
   signoff sim cm_loop at tt (2026-12-26) printed no figure and both of its rows were "not measured". Fix: each case
   sets its file name once (`set tfile = cm_loop_t_t0.txt`, ...) and the loop writes `wrdata $tfile tdb tph`. Run:
   signoff sim signoff/railtrim.toml cm_loop --corner tt --samples 0, extracted core, 2026-12-26: pm_deg 71.16 deg,
   hold_gain_db 13.8287 dB, every printed figure as in the clean-clone .ci/run at commit d49cdbf; the same at ss_cold
   and ff_hot, and for dm_loop and settle, whose curve files are written the same way.

### Model (issue 7)

The behavioural model `model/railtrim_th.sv` (real-number SystemVerilog: track, bottom-plate sample, slew-limited
single pole in hold toward G * v_held + offset + CM_DM_GAIN * CM_ERR; an illegal phase state gives dout = 24'sh800000
and counts `conflicts`), its command bench `benches/model.py` (row model_match), `make linearity`
(`tools/linearity.py`, `model/linearity_tb.sv`, generated `docs/linearity.md`) and the planted fault
`tests/faults/boost_slip.patch`. Failures met, each with its cause and fix:

1. **vlnggen wrote a library named `.so`.** Cause: ngspice's vlnggen script takes the library's name from a source
   whose name ends in `.v`; given `railtrim_th.sv` it found none and wrote `.so` (a hidden file) from an empty base
   name. Fix: the bench copies the model into its run folder as `railtrim_th.v` and passes `-sv` to Verilator, which
   writes `railtrim_th.so` there (scratch builds in /tmp, `ngspice vlnggen`, 2026-12-25). The repository keeps `.sv`.
2. **The first draft stepped the hold in blocking assignments inside edge-triggered blocks.** Cause: the pole's
   arithmetic was written in place; `verilator --lint-only -Wall` flagged BLKSEQ on every line. Fix: the step is a
   function (`hold_step`: the exact single-pole step over one tick, then the slew clamp) and the state takes it by
   non-blocking assignment; lint is clean, and Icarus and Verilator give the same held value on a small bench
   (299656 uV for a 0.3 V sample with the default parameters, 450 ns into hold; scratch bench, 2026-12-25).
3. **The parameters file named an empty seed** (`sample seed .` in the first docs/linearity.md). Cause: signoff sets
   SIGNOFF_SEED empty in a run without mismatch, and the bench used the variable's value when it was set at all.
   Fix: an empty value reads "none (no mismatch sample)"; docs/linearity.md regenerated (make linearity at e79e560).
4. **The model's test bench held 120 uV for a 0.3 V sample.** Cause: tests/cases/model/model_tb.sv changed vin in
   the same time step as s_bp fell, and the model samples vin when its negedge process runs, after the bench's next
   statement (Icarus); the model took the new input, 0 V. Fix: the bench moves vin 1 ns after the sampling instant,
   and the model's header states that vin must be still when s_bp falls (function's input changes 5 ns before each
   track, the d_cosim deck likewise). tests/test_model.py: 4 passed (pytest, 2026-12-26).

How the parameters are read (benches/model.py's header has the whole of it): gain and the intercept from a 5-level
run (gain.sp's levels, least-squares line); tau from a +20 mV sample, (t(80%) - t(30%)) / ln(0.7/0.2); slew from a
+0.3 V sample, 0.4 V_f / (t(60%) - t(20%)); the held CM error as the mean of (outp + outn)/2 - vocm over the 5
levels; CM_DM_GAIN from the +0.3 V sample repeated with vocm 20 mV higher (change of the held differential output per
volt of held CM); offset = intercept - CM_DM_GAIN * CM_ERR, so that the model's target is the gain run's line. None of
them is fitted to the 8-level comparison, whose input levels the block runs do not use (function's levels are
+-0.3, +-0.214286, +-0.128571, +-0.042857 V; the gain run's are -0.3, -0.15, 0, 0.15, 0.3 V).

Figures (signoff sim signoff/railtrim.toml model --corner C --samples 0, whole macro on transistors, extracted core,
nominal code, 2026-12-26; about 2.4 minutes a run on three ngspice processes):

| corner | gain | offset_mv | tau_ns | slew_v_per_us | cm_err_mv | cm_dm_gain | err_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.999647 | -0.0070 | 20.04 | 6.48 | 0.169 | 0.0023 | 0.0044 |
| ss_cold | 0.999640 | 0.0095 | 21.51 | 5.85 | 2.753 | 0.0018 | 0.0071 |
| ff_hot | 0.998550 | -0.0236 | 18.25 | 7.74 | -1.318 | 0.0064 | 0.1352 |

Row model_match (tt only): 0.0044 mV against 0.5. The largest per-level difference at tt is at -0.042857 V (4.4 uV);
the 5-level line leaves 3.5 uV of residual on the gain run itself (gain_fit_resid_mv), so the match is as good as the
circuit is straight. At ff_hot (no row) the held output bends: the 5-level line leaves 0.114 mV of residual and the
8 levels differ from the model by up to 0.135 mV at +-0.214 V, where the transistors' held magnitude lies above the
model's least-squares line (the model has no curvature term; the output stack is shortest at ff_hot, DR14). The slew
figure is a 20-60% slope of the full-scale step, under the plan's 7.2 V/us differential (2 x 3.6 V/us per side)
because the step is still partly linear there; at 450 ns it does not matter (both settle to under 1 uV).

In time (err_early_mv, printed with no row, and `docs/model-hold.png`, drawn by `make model-plot` from the same tt
run's waveforms, 2026-12-26): 50 ns into hold the model is 10.2 mV off; the difference falls under 0.5 mV for good
between 29 and 117 ns into hold, level by level (the +0.3 V step last), after up to 39 mV at the start of hold. The transistors' output
first kicks against the step when s_fl closes (the switch's charge and the flip of the left plate) and then leaves
with a little overshoot; the model is a single pole from the reset output with neither. Enough for a held value; a
model of the first 100 ns of hold would need the kick and a second pole.

The planted fault (architecture, Planted faults, step 3): `tests/faults/boost_slip.patch` moves M3's gate from the
boost output gcp onto the static cascode bias vbcn, in xschem/ota.sch (the gcp wire to M3's gate becomes a vbcn label)
and in layout/core.tcl's pin table, so the extracted core has the slip too. On a scratch copy of the worktree at
9bf6b76 (patch applied, make netlists logic layout), 2026-12-25/26:
- signoff sim ota_ac --corner tt: dc_gain 50.54 dB (limit 56; the clean tree 67.60 dB, same command), tail V_DS
  0.2015 V (0.2003 V clean): the fault is caught by dc_gain;
- signoff sim model --corner tt: model.gain 0.99678 (clean 0.99965: gain error 0.32% against 0.035%), offset_mv
  -3.216 (clean -0.007; only one side lost its boost, so the halves differ), cm_err_mv -0.191, tau_ns 20.06,
  slew_v_per_us 6.48, err_mv 0.0675: the model's gain parameter moves with the circuit and the model still follows it.
- signoff sim ota_ac --corner ss_cold / ff_hot on the same copy: dc_gain 52.06 dB (ss_cold), 46.12 dB (ff_hot).
Not run: `signoff run signoff/railtrim.toml --only faults` (its clean baseline is every row, about 25 minutes), so
signoff's own application of the patch was not exercised; the patch applies with `patch -p1` to a copy of the tree.

`make linearity` (docs/linearity.md, at 1df7ca6 as at e79e560, parameters from the tt model run just before it): INL 0.9 uV
(end-point line; 0.0016 LSB of 10 bits), DNL 0.003 of the mean step, SFDR 133.3 dB and SNDR 112.7 dB for the
4096-sample 480.22 kHz 0.5 Vpp sine. The model is linear by construction, so these show its 1 uV resolution and that
every sample settles within 450 ns; the circuit's distortion is the sfdr bench's.

### Integration (lead, issue 7)

J1. **CI's last 14 minutes were one run: sfdr.** In the clean-clone .ci/run at d49cdbf (1677 s; 1786 s at the next
    one) signoff started the sfdr row's single 64-period transient about 700 s in, after every locked row before it
    in the limits file, and it ran 822 s with the other seven cores idle; the faults waited for it. The new rows of
    this issue (model, logic, flow) sit before sfdr in that file, so they would have pushed it past 30 minutes.
    Cause: a record of 64 independent holds run as one transient. Fix: benches/sfdr.py runs the record as four
    quarters at once (benches/sfdr.sp, 16 samples each after one period of warm-up, the tone's phase advanced by
    2790 degrees per quarter, one ngspice thread each) and joins the samples. Each hold starts from the reset output
    and the caps are charged afresh in every track, so a sample does not depend on where its run began: against the
    64-period run of that CI the 64 held values differ by at most 1.2 uV and sfdr_db reads 78.454 against 78.455 dB
    (signoff sim sfdr --corner tt --samples 0, extracted core, 2026-12-25: 4.5 minutes wall with the helpers' runs
    beside it).
J2. **The first quarter run found no phase logic.** Cause: benches/macro.py's expand_includes resolved every nested
    .include against the project's root, but spice/railtrim.spice includes ../build/rtl/phase_logic.spice relative
    to itself (the command benches before it included the top level by absolute path). Fix: a nested include is
    looked up as ngspice does from the root, the path as given and then beside the including file; one that is in
    neither place stops the bench with its name.
J3. **The spec check's tail was the last project rows' long runs.** The clean-clone .ci/run at 22adcc5 (this issue's
    model, logic and flow in; sfdr in quarters) passed in 1766 s, 34 s under the 30-minute aim: the spec check took
    1317 s and the faults 270 s after it. signoff starts the runs in the order of the rows, the project rows after
    the locked ones, and the longest project runs (settle_lowv_hot, about 320 s each; phase_gap_ff_cold's function
    run, 276 s; boost_loop at ss_cold, 280 s) were written last, so they started 1064-1131 s in and ended at 1400 s
    with most cores idle. Fix: signoff/railtrim.toml lists the project rows longest run first (settle_lowv_hot,
    phase_gap_ff_cold, boost_pm, start_cm, cm_track_lowv_hot, gain_err_lowv_hot, then the short ones); the rows,
    their benches and limits are unchanged (the configuration read back equal but for the order).
J4. **cm_track ran at a 1 ns step, the faults' tail.** The faulted cm_track (cm_sign_track) was the last 264 s of
    that CI, and cm_track's 14 runs were the largest share of the spec check's simulation time. Its six cases ran at
    a 1 ns maximum step, where gain and function had gone to 2 ns (I7). At 2 ns every case moved by under 0.5 uV
    (err_mv 2.4728 against 2.4732 mV at tt, 6.2142 against 6.2144 mV at ss_cold, 5.7922 against 5.7925 mV at tt,
    1.08 V, 85 C, 6.6839 against 6.684 mV at ss_cold, 1.08 V, 85 C; signoff sim cm_track, extracted core, 2026-12-26,
    against the CI at 22adcc5); the step is now 2 ns.
J5. **core.toml's dc_gain at ss_cold came from a transient operating point.** signoff noted in the CI at 22adcc5 that
    core_gain's .op at ss_cold converged only by ngspice's transient fallback, the fault that I8 mended in ota_ac
    (the same measurement on core and bias). Its figure, 67.988 dB, agreed with ota_ac's Newton-converged 67.987 dB,
    but a figure from an unsettled DC loop is not one to sign. Fix: core_gain runs through benches/from_track.py
    --newton as ota_ac does (a command bench of signoff/core.toml, cell core): 67.987 (ss_cold), 67.601 (tt) and
    63.143 dB (ff_hot), run 2 converged by Newton at each (signoff sim signoff/core.toml core_gain, extracted core,
    2026-12-26).

### Noise sources in hold (issue 7)

Analysis only: no cell, bench, limit or row changed. Runs, all 2026-12-26 on this branch (c0f3361): (R1) `signoff sim
signoff/railtrim.toml noise --corner C` with and without `--schematic`, which reproduced the rows' figures: extracted
214.91 (tt), 213.85 (ss_cold), 246.91 uVrms (ff_hot), hold part 194.68, 195.42, 226.00; schematic 217.69, 217.12,
251.69, hold part 197.74, 199.00, 231.21. (R2) each deck that R1 wrote, rerun in plain ngspice 45 (scratch copies in
/tmp/noise-*) with a summary point at every frequency, `noise v(outp,outn) vip dec 20 1k 10G 1`, and its operating
point printed; each rerun gives the bench's onoise_total to 5 digits. (R3) `signoff sim ... dm_loop --corner tt
--schematic`: crossing 8.43 MHz, 87.5 deg. (R4) scratch copies of R2's schematic decks, changed as said below.

1. **How to read ngspice's noise summary with the kit's OSDI PSP devices.** The noise1 plot has one density
   (V/sqrt(Hz)) per noise source; their squares add up to onoise_spectrum^2 at all 141 points (to 5e-15, R2, every
   corner). In noise2, each per-source vector `onoise_total_<device>_<source>` is V rms, sqrt of the integral of its
   density^2 from 1 kHz to 10 GHz (matches an integration of the noise1 density to 4e-12). Added in power, the 1926
   (schematic) or 4730 (extracted) per-source vectors give onoise_total exactly. What does not add up is the
   per-device vector with no source suffix: in noise2, `onoise_total_n.xcore.x1.xm1.nsg13_lv_nmos` reads 8.53e-3 V.
   Integrating its own sources gives 1.06e-4 V, and the 8.53e-3 V equals, to 5 digits, the input-referred
   `inoise_total_..._idid` of the same device. ngspice's OSDI noise code (src/osdi/osdinoise.c) keeps a state buffer
   per instance. The current source carries a comment that its row stride must be num_noise_src + 1, not
   num_noise_src, or the instance's output total aliases an input-referred slot; ngspice 45's output here shows
   that aliasing. The input-referred figures are huge because this bench's input is the 0 V source Vip inside the
   loop: its gain to the output is 1/(1+T). The lead's 1.889e-3 V for one finger is a per-device total of this
   kind. Read the per-source vectors and leave the per-device totals out. Two more facts from the kit's PSP103
   source (PSP103_module.include, noise contributions):
   - Two sources are named "flicker": the channel's and the edge transistor's. The edge one is 0 here.
   - "igig" is not only induced gate noise. PSP puts the correlated part of the channel thermal noise on its NOI
     node (igig) and feeds it to the drain, while "idid" carries the rest, sqid^2 (1 - c_igid^2). So the channel's
     white noise is idid + igig.
   Check by removal (R4, tt, schematic). The operating point is unchanged to 7 digits, because only noise
   parameters of PSP change. The devices of a group get a copy of the kit's subcircuit whose model has
   nfalw = nfblw = nfclw = 0 (and the edge's), plus fnto = fntedgeo = 0 for "quiet". Each result matches
   sqrt(197.74^2 - removed^2) from the summary to 0.00%:
   - the pair's 1/f off: 151.74;
   - the pair quiet: 129.95;
   - the loads quiet: 173.66;
   - M14-M23 quiet: 185.22 uVrms.
2. **Breakdown of the hold output noise** (R2; uVrms, share of the power; "white" is every source but flicker):

   | group | tt schematic | tt extracted | ss_cold extracted | ff_hot extracted |
   |---|---|---|---|---|
   | input pair M1, M2 (1/f; white) | 149.2, 56.9% (126.8; 78.6) | 149.0, 58.6% (128.1; 76.1) | 144.5, 54.7% (124.8; 72.8) | 162.5, 51.7% (137.6; 86.6) |
   | PMOS loads M7, M8 | 94.6, 22.9% | 91.5, 22.1% | 87.8, 20.2% | 101.5, 20.2% |
   | gain-boost amplifiers M14-M23 | 69.2, 12.3% | 65.5, 11.3% | 59.5, 9.3% | 105.0, 21.6% |
   | sampler s_fl TGs | 49.2, 6.2% | 47.5, 6.0% | 73.2, 14.0% | 44.0, 3.8% |
   | PMOS cascodes M5, M6 | 19.1 | 19.9 | 19.2 | 21.8 |
   | CMFB (all) | 13.9 | 13.7 | 13.0 | 15.6 |
   | NMOS cascodes M3, M4 | 10.5 | 12.3 | 12.2 | 14.9 |
   | sampler, the rest (open switches, MIMs) | 4.1 | 4.1 | 1.5 | 21.0 |
   | bias cell; split tails; main tail; boost reference M12, M13 | 0.2; 0.2; <0.1; <0.1 | 3.1; 0.6; 0.5; 0.4 | 2.9; 0.5; 0.4; 0.4 | 3.4; 0.7; 0.5; 0.5 |
   | sum in power = onoise_total | 197.74 | 194.68 | 195.42 | 226.00 |

   The tails, the CMFB and the bias move both outputs alike, so the differential output barely sees them. By band
   (tt, schematic): 92.8 uVrms from 1 to 100 kHz, 75.3 from 100 kHz to 1 MHz, 118.7 from 1 to 10 MHz, 93.0 from
   10 to 100 MHz and 45.6 above. Below 100 kHz the pair's 1/f (90.4) is most of it. The pair's 1/f is large
   because the pair is small: 0.8/0.2 um, 0.16 um^2 a side.

   The boost amplifiers reach the output through M1's g_ds. Each one holds its node dp at its own input noise,
   and M1 turns that into current, g_ds1 v_n, referred to the input as g_ds1/g_m1. M1 sits at the edge of
   saturation: V_DS 0.150 V against V_DS,sat 0.154 V, g_m/g_ds 8.0 at tt. At ff_hot it is 37 mV inside:
   0.149 against 0.186 V, g_m/g_ds 5.2 (R2, schematic). Hence 21.6% of the power at ff_hot. A check (R4, M12 at 4u,
   ng 4: dref up, M1 at V_DS 0.193 V, g_ds1/g_m1 0.091 against 0.125) brings the boost share from 69.2 to 51.6
   uVrms at tt; 50 is expected from the ratio of g_ds1/g_m1. The s_fl TGs' R_on (3.65 kOhm a side at tt from their g_ds)
   is in series with the feedback. Its noise reaches the output unattenuated within the loop's bandwidth:
   2 x 4kT R_on x (pi/2) f_u gives 40 uVrms against the simulated 49.2. The TGs' share grows at ss_cold
   (73.2 uVrms), where their gates are driven from 1.08 V.
3. **Against the textbook figure.** For a single-pole loop the differential hold noise of the OTA's channel noise
   is 2kT/(beta C_L,eff) x (gamma_1 + gamma_7 g_m7/g_m1). Operating point (R2, tt, schematic):
   - g_m1 60.2 uS and g_m7 42.6 uS at 4.26 uA, so g_m7/g_m1 = 0.708.
   - beta = 0.9895, read as v(x)/v(out) in an .ac of the same deck.
   - C_L,eff = beta g_m1/(2 pi f_u) = 1.124 pF, from R3's crossing of 8.43 MHz. The noise's own -3 dB point is
     8.82 MHz, and the noise bandwidth is (pi/2) f_u = 13.2 MHz.
   With the textbook gamma of 2/3 the excess factor is 1.14, and the formula gives 92.1 uVrms. The device's own
   gammas, from its idid + igig density at 1 MHz, are 0.83 (M1) and 1.43 (M7). Both sit near the edge of
   saturation (M7: V_DS 0.228 V against V_DS,sat 0.185 V), where the channel noise per g_m rises; that is the
   likely reason, not separated further. With these
   gammas the excess is 1.84 and the formula gives 117.2 uVrms. The simulated white noise of the pair and loads is
   122.4 (118.5 extracted); the 4% more is mostly their noise above 100 MHz (15.8 and 29.9 uVrms), past the
   single-pole model. So the part that the budget's formula counts
   fits under its 130 uVrms. The hold noise lands at 197.7 (194.7 extracted) because of sources that the formula
   leaves out, 155.3 uVrms together in power: the pair's 1/f 126.8, the boost amplifiers 69.2, the s_fl TGs 49.2
   and the rest 28.8.
4. **What 200 uVrms would take (a proposal, not built).** The targets are hold <= sqrt(200^2 - kT/C^2): 178.1 (tt),
   180.2 (ss_cold) and 173.5 uVrms (ff_hot, kT/C 99.4). Today: 194.7, 195.4 and 226.0 extracted. What-ifs (R4,
   schematic; the total includes kT/C, schematic base 217.7 / 217.1 / 251.7):
   - P1, pair area x4 at the same L: M1, M2 3.2/0.2 um, ng 8, with the replicas that copy the pair's density, bias
     MRI and CMFB MC8 (1.6/0.2, ng 4). The pair's 1/f falls from 126.8 to 64.1 uVrms (tt). g_m1 rises to
     91.3 uS, so g_m7/g_m1 falls to 0.47 and the white excess with it. But V_GS falls, so the tail rises and M1
     loses what the tail gains: the tail goes from 0.198 to 0.261 V, M1's V_DS falls to 0.088 V and the boost
     path grows (P1 alone: 203.4 tt, 301.5 ff_hot).
   - P2, dref up about 45 mV (M12 4u, ng 4). This gives M1 back its V_DS.
   - P3, s_fl TGs W x2.
   - P4, more load capacitance in the macro, per side.

   | what-if | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | P1 + P2 | 180.5 | 186.8 | 207.2 |
   | P4 +1 pF alone | 188.0 | 185.6 | 215.6 |
   | P3 alone | 214.5 | 209.8 | 248.9 |
   | P1 + P2 + P4 +0.5 pF | 161.8 | 165.6 | 186.1 |
   | P1 + P2 + P4 +1 pF | 151.1 | 153.4 | 173.8 |
   | P1 + P2 + P3 + P4 +1 pF | 148.0 | 145.6 | 171.4 |

   Of the sets tried, the smallest that passes at every corner is P1 + P2 + P4 at +0.5 pF, 186.1 uVrms at ff_hot on the
   schematic; the extraction read 5 uVrms lower than the schematic at ff_hot today. Costs:
   - Power: none for any of them.
   - Bandwidth and settling: P1 raises f_u by half (the pair's noise -3 dB point at tt goes from 8.82 to
     13.32 MHz), which alone raises the s_fl TGs' noise (76.5 to 93.0 uVrms at ss_cold). P4's 0.5 pF brings the
     loop back: the pair's noise -3 dB point is 9.19 / 8.65 / 10.24 MHz against 8.82 / 8.19 / 9.58 MHz today,
     so small-signal settling stays about where it is. Slewing is a third slower (the same tail into 1.5 pF).
     The CM loop's load grows by half (cm_pm, cm_track to rerun).
   - Headroom: P1 + P2 spend the window between the tail, M1 and the NMOS cascode at ff_hot. M3 falls to V_DS
     0.112 V against V_DS,sat 0.134 V (base +38 mV, now -22 mV), and M1 is at -28 mV (base -37 mV). That is the
     pending headroom_margin's OTA part, made worse by 60 mV on M3. At ss_cold the tail gains 60 mV (0.136 to
     0.196 V against V_DS,sat 0.134 V), which the tail's headroom (DR14) and a cascoded tail for cm_hold_gain
     could use.
   - Area and layout: the common-centroid pair and its replicas are redrawn, and 2 x 0.5 pF of MIM is added
     (about 18 um square each at Cs's density).
   - Input capacitance: beta goes from 0.9895 to 0.9794 (C_x about 10 fF more a side; R4, P1 + P2 + P4 at tt),
     which raises the noise gain 1/beta by 1%.
   - P3 doubles the s_fl gate load on the phase logic.

   Every core row (dc_gain, settle, gain_err, boost_pm, cm_*, headroom_*, sfdr) would have to be rerun. The pair's
   1/f below 100 kHz, 90 uVrms, could go only with the OTA's offset sampled in track (an architecture change, not
   proposed here).

## Issue 12: the check's cost, the held CM and the drawn sampler

### The check's cost: the phase logic's delay chain and the schedule (issue 12, part 1; DR28)

What was built: `rtl/phase_logic.sv` with ONE delay chain (5 sg13g2_dlygate4sd3_1) on a hold permit
p = (hld & !act & in_idle) | fl_busy, in place of a chain of 5 on each of the four handover feedback inputs (20
cells); s_bp now closes after s_in (s_bp = trk & trk_e & in_busy). 24 kit cells, was 37. logic_tb gains two
slow-switch cases (s_in's or s_fl's gates lag their drivers by 5 ns on turn-off); the fault patch
logic_no_s_in_fb is rewritten for the new form; tests/test_gates2spice.py checks the new equations, the closed
loop's rest states against architecture.md's equations, and the handover paths (>= 5 delay cells from each side's
gates to the other side's); `tools/schedule.py` with `make schedule`, printed after each configuration by
`make test`'s signoff step (tests/test_schedule.py on tests/cases/schedule/).

Runs: each `signoff sim signoff/railtrim.toml BENCH --corner C --samples 0 -j 1` in this worktree (extracted core,
bb11188's sampler schematic), 2026-12-26, against the same command in a scratch export of bb11188
(/work/runs/A/base); seconds are each ngspice run's (run.log's birth to its last write), one core each, two of my
runs at once on a shared machine.

| form (cells) | gain tt | gain 1.08 V 85 C | function tt | function tt, 0 C 1.32 V | cm_track tt | cm_track 1.08 V 85 C |
|---|---|---|---|---|---|---|
| bb11188: a chain per feedback input (20) | 77 s | 67 s | 213 s | 204 s | 124 s | 91 s |
| a chain per switch after its idle gate (10) | 55 s | 48 s | | | | |
| one chain on the hold permit (5), kept | 37 s | 35 s | 118 s | 117 s | 56 s | 51 s |

settle (a command: the trim search's static run, then three transients, one after another): 273.5 -> 170.2 s (tt),
238.5 -> 178.4 s (1.08 V 85 C); idd at tt: 64 -> 47 s (signoff sim's wall time); macro_start at tt: 174 -> 103 s
(cm_err_mv 0.0567 -> 0.0559, held_err_mv 0.0603 -> 0.0608; signoff sim reports row start_cm "not measured" at tt
in both, its 0.056 mV against 10 mV looking like a missing unit prefix: the bench has no as_printed for it); trim at
27 C, 1.2 V under tt: 97.9 -> 40.2 core-seconds (bias_err_pct 0.2267 -> 0.2266 %, code 5 in both). The whole-macro transients take
0.48-0.57 of their time, settle 0.68 (its 5 us reference holds gain least: 100 -> 64 s). Figures, bb11188 -> kept
form: gain err_pct 0.035307 ->
0.035387 % (slope 0.99965 both, offset -6.63 -> -6.95 uV), at 1.08 V 85 C 0.14774 -> 0.14779 %; function max_err
0.1118 -> 0.1122 mV, gap_ns 1.7788 -> 1.9275 ns (tt), 1.4686 -> 1.579 ns (tt, 0 C, 1.32 V); cm_track err_mv 2.4728 ->
2.4666 mV (tt), 5.7922 -> 5.7851 mV (1.08 V 85 C); settle err_mv 0.007 -> 0.004 mV (tt), 0.0037 -> 0.0036 mV
(1.08 V 85 C), trim code 5 in both; idd 28.186 -> 27.655 uA (tt: 15 fewer delay cells switching, and the chain's
edges twice a period instead of four times); `make ratio-check`: the committed mirror ratio within 0.029% of a
fresh one (bound 0.1%: the static track current does not see the logic). phase_gap_ff_cold (function, ff_hot, at temp 0, vdd 1.32):
1.4073 ns, max_err 0.1507 mV (was 1.29 ns with 20 cells, design notes issue 6, item 26; 1.3055 ns with 10 cells).
The kept form at the other corners (same command, 2026-12-26; no bb11188 run there): gain err_pct 0.03643 % (ss_cold),
0.14533 % (ff_hot), at 1.08 V 85 C 0.10185 / 0.27035 %; function max_err 0.1303 mV, gap 2.685 ns (ss_cold), 0.5199 mV,
1.6315 ns (ff_hot); cm_track 6.157 / 3.054 mV, at 1.08 V 85 C 6.678 / 5.038 mV; settle 0.007 / 0.0088 mV, at 1.08 V
85 C 0.0032 / 0.0054 mV (trim codes 3 and 8). All inside their limits, settle far inside with the later hold start.
logic_tb: failures 0, checks 10101, least gap 2.46 / 3.87 / 1.64 ns (typ / slow / fast Liberty; was 2.23 / 3.51 /
1.52 ns); logic_reset: unknowns 0 of 560; flow: route_violations 0, slack_slow_ns 0.569 (the sampling edge),
slack_fast_ns 0.393 (hold: the handover), 24 of 24 cells kept (make logic-tb, logic-reset, flow, 2026-12-26).

Where the time goes (ngspice `rusage all` on scratch copies of the gain deck that signoff wrote at tt; same
machine): bb11188 70.0 s, 23,123 transient iterations; one chain per switch 54.1 s, 21,180; 2 cells per switch
36.2 s, 15,796; the first one-chain form 38.3 s, 17,599; the 10 delay cells as wires 24.8 s, 12,424. Each edge
of a chain makes the whole circuit take short steps (about 1,750 iterations per cell over the run), so the cost
follows the number of chain edges in a period times the cells per chain, not the number of cells.

C1. **A chain per switch (10 cells) took only 23% off the gain run (70 -> 54 s).** Cause: the simulator pays for
    chain edges, not cells: the two chains still ran four times a period (s_in turning off and on, s_fl likewise),
    and two of those edges (a switch turning on) are of no use to the non-overlap; the two parallel chains of the
    old form had cost little more than one. Fix: one chain on the hold permit p, whose rise (s_in idle, hold asked
    for) and fall (s_fl idle, hold gone) are the two handovers: two edges a period, each needed.
C2. **The first one-chain form failed the flow's sampling-edge constraint: setup slack -3.27 ns (slow), -0.85 ns
    (fast)** (make flow). Cause: s_bp read p_d, and p reads trk_e through act, so trk_e falling -> p -> the chain ->
    s_bp_b was a 4.27 ns path against the 1 ns sampling edge, although it only re-asserts s_bp's off state after
    the direct gate has opened it. Fix: s_bp = trk & trk_e & in_busy (s_bp closes after s_in at the track's start,
    which is where its wait on the chain comes from); no path from a phase pin to s_bp passes the chain: slack
    0.569 / 0.393 ns. The s_bp ports of flow/constraint.sdc's second min-delay line now find no path (the wait
    runs through s_in and the top level's tie); its comment says so.
C3. **The fault logic_no_s_in_fb, rewritten for the new form (p set by hld & !act alone), was not caught by
    logic_tb's cases:** s_fl then closes one chain delay after the track ends, and in every clock case s_in opens
    within a gate of act falling. Cause: the bench tied the switch nets to the drivers, so no switch ever opened
    slowly. Fix: two cases in which s_in's (with s_rst's) or s_fl's gates lag their drivers by 5 ns on turn-off
    (longer than the chain at the slow Liberty, 5 x 0.55 ns; the latency checks still pass); with the fault,
    failures 90 (30 at each Liberty corner: s_fl conducts with s_in and s_rst, the model flags the phase state),
    without it 0 (a scratch copy with the patch applied by patch -p1 and make logic, 2026-12-26). Not run: signoff
    run with the fault (CI runs it).
C4. **Cost kept, not a failure: the hold starts one chain delay after hld rises.** p's set needs hld, so s_fl
    closes about 1.3 ns (ff, 0 C) to 3 ns (slow) after hld even when s_in opened 10 ns before: function's
    fl_after_in_nominal_ns 9.98 -> 11.78 ns (tt), the held output has that much less of its 450 ns (no figure
    moved by more than 0.01 mV above), and hld -> s_fl is now the flow's longest phase path (4.34 ns of 5 at slow).
    A single combinational chain cannot avoid it: the state between track and hold (all phases low, both switches
    open) comes twice a period and p must differ between the two.
C5. Kept at 5 cells: the kept form's gap at ff, 0 C, 1.32 V is 1.41 ns; 4 cells would leave about 1.15 ns for about
    2 s less per gain run (0.26 ns and about 7% a cell, from the runs above). Not tried.

The schedule: `tools/schedule.py FOLDER...` reads a `signoff run` folder (report.json and its checks' seconds;
spec/BENCH/RUN/ logs: a deck run's run.log from its birth to its last write, a command's ngspice runs from each
X.sp to its X.log plus its wall time outside them, so sfdr's and model's parallel runs count as the cores they
used; cells/ logs for extraction; DRC, LVS and pex from their checks; faults/NAME/ with its patch, build and nested
rerun) and prints each bench's runs, the faults, DRC, LVS and extraction and the sum in core-seconds; a missing or
unreadable part exits 1. Not run on a whole railtrim run: none exists on this machine; `signoff run
signoff/core.toml` (2026-12-26): 43 core-seconds (core_gain 18, DRC 17, LVS 1, pex 1, the fault 5).

The whole schedule, estimated (not measured): bb11188's per-bench core-seconds scaled by the ratios above (gain
0.50, function 0.56, cm_track 0.50, settle 0.68, macro_start 0.59, trim 0.41; sfdr 0.6;
boost_loop 1,700, which holds no phase logic, unchanged; the rest, about 1,100 with idd and model in it, about
1,000): settle 3,060, cm_track 1,900, gain 1,150, function 1,290, trim 900, boost_loop 1,700, macro_start 770, sfdr
480, the rest 1,000: about 12,300 core-seconds, plus the faults (379 s on 8 cores at bb11188, most of it cm_track's
and cm_loop's reruns). That is clearly above 10,000.
The simulator option (part 2) was left as it is. On the kept form, one scratch copy of the gain deck at tt at
reltol 1e-3 took 26.4 s against 37.1 s (ngspice rusage, 11,443 against 17,948 transient iterations), err_pct
0.033793 against 0.035387 % (0.3% of its distance to 0.5 %), offset_mv +0.0020 against -0.0070: at that ratio
(0.71) the schedule would be about 8,700 core-seconds plus the faults. The change needs a side-by-side of every
figure at three corners, about two whole CI runs of benches (about 25,000 core-seconds now), more than this
helper's two cores hold before its deadline; it is for a run on the 8 cores, or per bench in the long decks
(settle, cm_track, trim) by their owners.

### The sampler drawn, s_in at the slow corner (issue 12, part 4; DR31)

s_in at ss_cold (DR31). Failure: s_in (NMOS 2.4/0.4 um, PMOS 8.4/0.3 um) had an R_on variation of 2125 Ohm over
0.475-0.725 V at ss_cold (limit 300; held at tt only). Cause: at 1.08 V and 0 C both devices sit near threshold at
mid-rail, and the NMOS is the weak half there. Fix: NMOS 16.8 um as 4 fingers of 4.2 um (L 0.4), PMOS 42 um as 6
fingers of 7 um (L 0.3), W_p/W_n 2.5 (3.5 before: the slow corner wants more NMOS); wide fingers beat 1.2 um ones of
the same W by 9% at ss_cold (narrow-width V_th rise; scratch tg_ron sweeps). tg_in_ron_var now runs at every corner.
- `signoff sim signoff/railtrim.toml tg_ron --corner C --samples 0`, 2026-12-26 (ss_cold / tt / ff_hot):
  schematic: in_ron_var 231.74 / 61.83 / 9.77 Ohm, in_ron_kohm_max 0.583 / 0.240 / 0.154, in_tau 1.740 / 1.240 /
  1.040 ns; extracted sampler: in_ron_var 231.75 / 61.83 / 9.78 Ohm, in_tau 1.753 / 1.250 / 1.049 ns (limit 49).
- Costs (scratch .ac decks on the extracted sampler and on bare devices, tt, /work/runs/C/gatecap, 2026-12-26): the
  clock load with both sides' s_in on is 185 fF on s_in and 291 fF on s_in_b (old size: 22 and 55 fF); 84 and 146
  fF with the switches off. The left plate carries 34.5 fF of s_in (off) a side (6.9 fF before). The s_fl pole at
  ss_cold falls from 295 MHz (old s_in, estimated plates) to 193.6 MHz (schematic) and 124.7 MHz (extracted),
  against 35 MHz needed. The phase logic drives s_in with one sg13g2_nor2_1, and the larger load slows s_in's edges
  between the logic's threshold (where the feedback releases s_fl) and the gap's 20% point: `signoff sim
  signoff/railtrim.toml function --corner tt --samples 0` (schematic sampler, extracted core, 2026-12-26): phase_gap
  1.536 ns (1.779 before, datasheet), its tt-process run at 0 C, 1.32 V 1.247 ns, function 0.111 mV; `... --corner
  ff_hot` (extracted sampler and core): phase_gap 1.235 ns (1.502 before), phase_gap_ff_cold 1.066 ns (1.28 before;
  limit 1), function 0.523 mV. Met, but ff at 0 C keeps 66 ps: a stronger s_in / s_in_b driver in the phase logic
  would give the margin back (not this part's file). ss_cold not run.

Cs as units: 4 units of cap_cmim 12.855 um a side (m=4; 999.7 fF at tt by the model card, one 25.765 um square
999.9 fF). The generator draws 12.86 um on its 10 nm grid; LVS matches within its 1%.

Layout (layout/sampler.tcl, shared paint procedures in layout/paint.tcl; core.tcl keeps its own). One row of 8 units,
P N N P N P P N (both centroids at the row's centre); side p's TGs, buses and phase lines above, side n's mirrored
below. Outwards from the row: the lp bus (Metal5, the bottom plates' tabs), the x bus (TopMetal1, the top plates'
tabs), a grounded Metal5 shield over the substrate tie row, the TGs (inner terminal on one Metal3 comb dropping to its
bus by Metal4), the vdd rail, the phase lines. A grounded Metal5 strip left of the row joins both shields; the phase
lines' Metal4 verticals (side p to side n) run beyond it. s_rst's TG sits right of the row (outn comes up by Metal4
beside the units). Instance names: XCS_P_0..3, XCS_N_0..3, XMN_/XMP_{IN,BP,FL}_{P,N}, XMN_RST, XMP_RST.
- Failure: first DRC run, 280 M2.b (Metal2 space 0.21 um). Cause: the Metal2 that the script lays over each source
  and drain stripe ran to 0.09 um of the channel's ends, as core.tcl's does; at L 0.3-0.4 um the generator's gate
  contact Metal2 comes within 0.165 um of it (the core has no wide finger under L 0.5). Fix: the stripe's Metal2
  stops 0.2 um short of each end. Then `signoff run signoff/sampler.toml`: PASS (DRC, LVS, pex, tg_in_tau at the
  three corners on the extraction, the fault), 2026-12-26; area 8898.7 um2 (148.5 x 59.9 um).
- Extraction (sampler.wiring_fF 329.9; the netlist of that run): x to vss 12.8 fF (xp) and 14.0 fF (xn), where the
  schematic estimated CT = 3 fF (the TopMetal1 bus and tabs, about 95 um, and the shield beside them); lp to vss 14.6
  and 14.4 fF (CB estimate 9 fF); x to lp 7.6 fF a side (in parallel with Cs); across the sides xp-xn 6.1 fF and
  lpp-lpn 6.9 fF (the plates' edges where a P unit meets an N unit, 5 such edges, and the lp bus beside the other
  side's plates); inp-lpp 11.3 fF (the s_in TG's interleaved source and drain stripes, Metal2/Metal3). x to the phase
  lines: 0.40 fF (s_bp_b) and 0.24 fF (s_bp), the s_bp TG's own, and 0.025 fF or less to every other phase line.
  The cross-side coupling was left: in hold it adds about 2 x 6 fF to x's differential load (beta 0.963 to 0.952
  with the 25 fF OTA estimate), and a grounded strip between the units would turn it into as much to ground.
- With the extraction in railtrim (`signoff sim signoff/railtrim.toml cm_loop --corner tt --samples 0`, extracted
  core and sampler, 2026-12-26): cm_pm 71.28 deg, f_u,CM 1.795 MHz, p2_ratio 1.927, hold_gain_db 13.89, against
  71.16, 1.80 MHz, 1.92 and 13.83 with the schematic sampler (issue 6 notes above): nothing moved much. tg_ron at
  the three corners as above; tg_ron's fl_ceff_ff rises from 81.5 to 128.1 fF at tt (the buses and coupling above).
  `signoff sim signoff/railtrim.toml gain --corner tt --samples 0` (extracted core and sampler, 2026-12-26):
  gain_err 0.0380% (0.0353 with the schematic sampler, datasheet), its tt-process run at 1.08 V, 85 C 0.1532%
  (0.1477), offset_mv 0.018.
- Planted fault (signoff/sampler.toml, layout_cs_three_units): side p's Cs drawn with 3 of its 4 units; caught by
  LVS ("XCS_P is cap_cmim area=661 in the schematic and area=496.14 in the layout").
- Costs: signoff/sampler.toml about 30 core-seconds in all (DRC 12 s, LVS and pex 2 s, tg_ron 4 s a corner, the
  fault 2 s, one core). tg_ron in railtrim.toml: about 4 core-seconds a corner, schematic or extracted.
- Not run here: function, gain, settle and the other whole-macro benches at ss_cold and ff_hot on the extracted
  sampler (the lead's run); the sampler's PNG (tools/layout_png.py on main draws it; not this branch's file).

### The CM loop's second pole and the held CM under mismatch (issue 12, part 3; DR29, DR30)

Runs are `signoff sim signoff/railtrim.toml BENCH --corner C --samples N` (`-j 3`), 2026-12-26, on the extracted core
unless a note says `--schematic`; their folders were /work/runs/B/NAME (not kept). Sigma, mean and worst of a seed set
are the sample statistics of the signed cmfs_mv over that run's samples (signoff prints the same sigma).

P1. **The second pole, shown (row cm_p2_ratio).** cm_loop's p2_ratio reads f_135 / f_u,CM, a bound below the second
    pole whenever a third pole or a zero sits near it: 1.92 at tt (1.73 ff_hot, 2.01 ss_cold). benches/cm_p2.py fits the
    complex T(f) that cm_loop measures (both injections) by N(s)/D(s) over f_u/10..10 f_u, lowest order with a worst
    relative residual <= 1%, and reads the second pole. The loop has a left-half-plane zero near 2-3 MHz (the control
    stack's CC), and fits of different order place a real pole just beside it or none: counted, that pole would make
    f_p2 a property of the fit's order. So a pole and a zero of one kind in one half-plane within a factor 1.5 are a
    doublet and not counted. Figures: p2_ratio_fit 2.788 (tt), 2.712 (ss_cold), 2.739 (ff_hot), worst residual 0.78%
    (signoff sim cm_loop at each corner, commit 967be2e); rerun today at tt: 2.7876, f_p2 5.02 MHz against f_u 1.80 MHz
    in track; the next order puts it at 5.56 MHz (residual 0.16%). The least case is track at every corner.
    tests/test_cm_p2.py fits known loops: two poles and a far third, a doublet left out, a T no order fits, a bad file.
P2. **The planted wrong-sign fault through cm_p2.py.** A patched copy (tests/faults/cm_sign_other_diode.patch; cm_loop
    --corner tt) showed the bench exiting 1, so cm_pm read "not measured" rather than -180 deg: the check for the
    deck's refusal matched "pm_deg = -180" only, and ngspice prints -1.800000000e+02. Cause: a text pattern for a
    number. Fix: the figure read as a number (cm_p2.refused, with a test); the copy then gives cm_pm -180 deg (missed)
    and cm_p2_ratio not measured, as intended; the as-built tt run is unchanged (pm 71.16 deg, p2_ratio_fit 2.7876).
M0. **A screen for the held CM: cm_fs.** cm_track's netlist line for line with only its cases at vocm 0.6 V, so that
    sample k draws the part that cm_track's sample k draws: cmfs_mv 1.006011 and -5.895779 mV for samples 1 and 2 in
    both benches (cm_track --samples 2; cm_fs --samples 2). About 19 core-seconds a sample and case on the extraction,
    13 on the schematic (the one-case version, commit 18b0ce3; the two-case one doubles it). As built, the 40 seeds
    of `make mc`: **sigma 5.47 mV, mean 1.71, worst 16.24, 3 of 40 over 10 mV** (extracted); schematic: 5.15, 0.65,
    11.58, 3 of 40. On the schematic every device is one instance, so a size change leaves each seed's draws in place
    and two runs compare seed by seed (correlation 0.97-0.997 in every attempt below): ratios of sigma on the schematic
    are precise. On the extraction each finger is an instance, so a finger count changes every draw after it: only
    sigma against sigma, with a standard error of about 11% at 40 seeds.
    What sets the spread: the held CM is eps V_d,fs plus the pairs' own offsets, eps the ratio error of the three
    chains (issue 6, S1) and V_d,fs = I_split / G_cm at full scale = 4.28 uA / 16.38 uS = 0.26 V (g_cmf_us, cm_loop, tt):
    5.47 mV is eps of about 2.1% sigma. 2.5 mV needs about 1%, i.e. every device of the chains at about 4.8 times its
    area (the pairs too, whose V_T enters as a voltage). The control devices (M8, the split tail; M5, M7 on do) load
    the loop's inner poles, and p2_ratio_fit leaves 2.71 / 2.2 = 1.23 of room at ss_cold (capacitance +23%, before the
    extraction's wiring). The levers were tried in the three attempts that follow.
M1. **Attempt 1: a smaller V_d (degeneration R1, R2).** Segment length 12 / 18 (as built) / 24 / 30 um, i.e. about 100
    / 150 / 200 / 250 kOhm (cm_loop --corner tt --schematic): g_cm0_us 26.60 / 22.60 / 19.68 / 17.45, g_cmf_us 14.78 /
    16.37 / 16.50 / 15.98, pm_deg 68.9 / 73.8 / 77.5 / 80.3, p2_ratio_fit 2.53 / 2.89 / 3.74 / 3.68. Less R lowers V_d
    at zero output and raises it at full scale: 100 kOhm gave cm_fs sigma 5.24 mV against 4.90 on the same 39 seeds as
    built (x 1.067, mean -1.8 mV; --schematic, 40 seeds, sample 24 failed its transient op, timestep too small). Cause:
    a pair in weak inversion degenerated by R has V_d,fs = 2 n U_T / (1 - x^2) + u R, with x from
    0.15 V = n U_T ln((1+x)/(1-x)) + u R x; its least value is about 0.28 V near u R = 0.1 V, where the design sits (its
    G_cm at full scale is within 1% of the best over 150-250 kOhm). The +-0.15 V swing per side sets V_d, not the
    sizing. Not kept.
M2. **Attempt 2: the CMFB's reference and pairs at twice the area (static gates or V_GS-matched copies).** Pairs M1a,
    M1b, M2a, M2b and MEP 2 x 1.4 x 2.8 um (were 2 x 1 x 2: W/L and so V_GS kept), half tails 0.7 x 22.4 um (0.5 x 16),
    MEG and MEG2 2 x 0.7 x 22.4 um. cm_fs --schematic, 40 seeds: sigma 4.87 mV (x 0.936 against 5.15, seed by seed),
    mean 0.83, worst 12.25, 3 of 40 over 10 mV; cm_loop tt --schematic: G_cm 22.65 / 16.37 uS (unchanged),
    p2_ratio_fit 3.00, pm 73.3 deg. As the issue 6 budget said (the pairs, MEG and half tails 2.5 mV RSS of 4.7).
M3. **Attempt 3 (on top of attempt 2): the control mirror with more current, its area paid by the moved ctl pole.**
    M7 : M5 = 3 : 1 (M7 6 fingers; M8 12 fingers of the split tail's finger, split : M8 = 4 : 3; MC8 one 0.6 um finger,
    MC8B 12 fingers, both at M8's density), +1.07 uA: M8's g_m x 1.5 lifts the ctl pole (cm_loop tt --schematic:
    p2_ratio_fit 3.36, pm 70.6 deg; cm_fs --schematic 4.47 mV, x 0.860). The room then bought area on ctl, M8 and the
    split tail (M10, M11) at a longer L:
    | L (M8, split tail) | p2_ratio_fit tt / ss_cold / ff_hot | pm_deg (least) | cm_fs sigma, 40 seeds |
    |---|---|---|---|
    | 6 um, schematic | 2.89 / 2.51 / 2.58 | 64.4 (ff_hot) | 3.83 mV (x 0.723; 0 of 40 over 10) |
    | 8 um, schematic | 1.82 / 2.08 / 1.83 | 55.2 (ff_hot) | not run (fails p2) |
    | 6 um, extracted | 2.37 / **1.85** / **2.13** | 58.6 (ff_hot) | not run (fails p2) |
    | 5 um, extracted | 2.77 / 2.90 / 2.58 | 63.1 (ff_hot) | **4.78 mV** (mean -0.02, worst 12.29, 1 of 40 over 10) |
    | 5 um, schematic | (not run) | | 4.13 mV over 39 (x 0.78 seed by seed; sample 29 failed its transient op) |
    The extraction at L 6 lost a fifth of the schematic's p2 (the layout grew to 27518 um2, its array's ctl wiring
    with it); at L 5 (26494 um2, was 22685; `signoff run signoff/core.toml`: DRC, LVS and dc_gain pass) the least case
    is the control stack's complex pair at ff_hot, in track (5.26 MHz; a real pole at 2.07 MHz with the CC zero at
    1.73 MHz is a doublet). At L 5 on the extraction, tt: idd 29.26 uA (28.19 as built; limit
    30), cm_track 2.79 mV (2.47), cm_track_lowv_hot 8.06 mV (5.79), hold_gain_db 14.48 (13.83).
    **Not kept** (commit 1aa63b0, reverted in 1e5703f; the record of its sizes): it reaches 4.78 mV, not 2.5
    (a factor 1.9 short), and pays for 13% (extraction, seed sets unpaired) to 22% (schematic, seed by seed) with the
    last 0.74 uA of idd (trim/mirror_ratio.json and the trim rows would follow), 17% of area, cm_track_lowv_hot's
    margin (1.9 mV left, as the pairs' area did in issue 6, S2 iii) and one schematic seed of 40 whose op failed (a
    row with samples fails on one failed run). Then run on it (a copy of 1aa63b0; cm_track --corner ss_cold /
    ff_hot): **cm_track fails at ss_cold** (its transient op failed, timestep too small), cm_track_lowv_hot 9.76 mV at
    ss_cold (6.68 as built), cm_track 2.87 and cm_track_lowv_hot 6.44 mV at ff_hot (3.05, 5.04). Not run on it: gain,
    settle, function, noise, headroom, the trim rows.
M4. **Next step: a CM trim of the CMFB's reference.** The spread is nearly one number per part: over `make mc`'s 40
    seeds the held CM at zero output and at full scale (vocm 0.6 V) correlate 0.991, cmfs about 1.24 cm0 (G_cm 22.6 /
    16.4 uS predicts 1.38), sigma 4.36 and 5.47 mV (cm_fs --samples 40, as built, 1,473 core-seconds). So a code set
    once at the tester, with the input at full scale, removes most of it:
    - a voltage step of the reference (vocm as the reference pairs M1b, M2b see it, e.g. taps of a string about vocm):
      left at zero output cm0 - cmfs, sigma 1.30 mV, worst 3.62 mV (mean -1.20: the systematic difference);
    - a ratio step (a current that scales with V_d as the error does, e.g. binary fingers beside the reference
      half-tail MEG or in the MLR leg): on the nominal part, MEG and MEG2 2% wider move the held CM by +3.39 mV at
      zero output and +4.36 mV at full scale (x 1.29), the MLR stack 2% wider by -3.19 and -4.04 mV (x 1.26)
      (cm_fs --corner tt --samples 0 --schematic on scratch copies, against -0.38 / +0.61 mV as built). With k = 1.26:
      left at zero output cm0 - cmfs / k, sigma 0.59 mV, worst 2.28 mV; set at zero output instead, cmfs - k cm0 at
      full scale: sigma 0.75 mV, worst 2.89 mV; about 1.7 mV of held CM per 1% of MEG's width;
    - range |mean| + 4 sigma at full scale = 1.7 + 4 x 5.47 = 23.6 mV: sign and 5 bits at <= 1 mV (+-31 mV); the step
      adds about 0.3 mV sigma of quantisation.
    Not shown here: a trimmed part over supply and temperature (the nominal part's cmfs_mv is 0.57 mV at tt and
    5.14 mV at 1.08 V, 85 C: cm_track --corner tt --samples 2), the trim devices' own mismatch, the tester procedure
    and its refusals. Not run in this part: cm_track over 40 seeds (`make mc` is the lead's) and the rows that M3
    lists on the attempts.

### Review repairs and records (lead)

1. **headroom judged stacks as one device.** The CMFB half-tails' reference MEG is drawn as two devices in series
   with one gate (MEG over MEG2), as are MLR3, MLR2 and MLR; the lower device of such a stack works below
   V_DS,sat by design, and the bench judged each device alone, so the worst "device" had been MEG2 at -268.8 mV
   (ff_hot, the clean-clone .ci/run at 1a95918). Cause: the bench had no notion of a stack. Fix: benches/
   core_devices.py reads the series stacks (devices in series that share their gate) from the schematic's devices,
   and benches/headroom.py judges a stack by its drain-end device at the stack's whole V_DS; the OTA's and the
   CMFB's worst devices are printed apart (min_margin_ota_mv, min_margin_cmfb_mv; min_margin_mv the worse of the
   two, the row's figure). tests/test_headroom.py checks the stack finder on tests/cases/headroom/stacks.spice.
   At ff_hot on the extracted core: OTA -132.8 mV (an M4 finger), CMFB -110.3 mV (M4a); at 1.08 V, 85 C, ff
   process: -122.05 / -116.1 mV (signoff sim headroom and headroom at lowv_hot, ff_hot, 2026-12-26). The rows stay
   unmet; headroom_margin, headroom_lowv_hot and cm_hold_gain are marked out_of_reach in signoff/railtrim.toml as
   this issue's review decided (x is held at vicm, so the window is about 130 mV short at ff_hot whatever the
   split: issue 6, note 15), each naming its three recorded attempts; they stay in signoff/pending.
2. **make mc.** gain, cm_track and trim over 40 fixed seeds at tt through `signoff sim --samples 40`; samples 1-8
   are CI's own draws (cm_track sample 2: 7.7606 mV in both, 2026-12-26), so the 40 hold CI's 8. tools/mismatch.py
   writes docs/mismatch.md (mean, sigma, worst, count over each row's limit; failed samples listed) even when a
   sample fails, and `make mc` exits with signoff's status. cm_track prints the signed held CM at vocm 0.6 V at
   zero and full scale (cm0_mv, cmfs_mv) so that the sigma at full scale is read, not the worst of |err|.
3. **Layout PNGs.** tools/layout_png.py draws each drawn block from its GDS at 1800 px with a scale bar and its
   groups outlined, found by the instance names Magic writes into the GDS (a group that matches no instance is an
   error, so a renamed device cannot drop a label silently).
4. **The model's dynamics.** The model bench prints its error against the transistors 50 ns and 200 ns into hold
   (err_50ns_mv, err_200ns_mv; figures, no rows) beside err_mv at 450 ns, in place of issue 7's err_early_mv (the
   same figure as err_50ns_mv): at tt 10.243 mV at 50 ns, 0.0168 mV at 200 ns and 0.0044 mV at 450 ns (signoff sim
   model --corner tt, the core extracted, 2026-12-26). By 200 ns the single-pole model follows the transistors to
   17 uV; at 50 ns it misses the switch kick and the overshoot (issue 7, model).

### Integration (lead, issue 12)

Runs: `signoff run signoff/railtrim.toml --release` in the work tree after the three merges (081cf00, "run 1") and
after the fixes below (401ecb3, "run 2"), 2026-12-26, then the clean-clone `.ci/run` (below).

N1. **After the merges every whole-macro transient at ss_cold failed at its operating point** (gain, function,
    cm_track, settle: "Transient op failed, timestep too small", run 1). Cause: the s_in TG sized at ss_cold (DR31):
    with its PMOS at 42 um the whole macro's .op at ss_cold fails Newton, gmin stepping and source stepping (with
    the old 8.4 um PMOS source stepping had converged, with gmin stepping already failing). Found by scratch runs
    of run 1's gain deck at ss_cold with one change each: the old sampler passes; the new NMOS with the old PMOS
    passes; the new PMOS with the old NMOS fails; a PMOS of 21 um passes, 28 um fails. tg_ron at ss_cold needs the
    PMOS near 42 um (28 um: 408 Ohm, 21 um: 586 Ohm against 300; signoff sim tg_ron --schematic at each width,
    2026-12-26), so the size stays. Tried on the deck and not kept: .nodeset of the eight phase nets at their track
    values, of the left plates and of the inputs; srcsteps 50, gminsteps 50 or 100, itl1 500, noopiter, pivrel 1e-2,
    the KLU solver, an .op first with looser tolerances (all fail); vntol 1e-5 with abstol 1e-11 converges, but is a
    tolerance change on every figure. Fix: ngspice's last resort, the transient op (run only after the other three
    have failed), with the supplies ramped over 10 us in 10 ns steps for 20 us (`optran 1 1 1 10n 20u 10u`, spice.init
    in signoff/railtrim.toml; ngspice's default has 100 ns steps and no ramp): the state a power-up reaches. Its side
    by side (docs' "Side by side" record, generated by tools/side_by_side.py from runs 1 and 2): every figure whose
    operating point went through the transient op in run 1 (ota_ac, cm_loop, headroom at ss_cold) is unchanged to
    its last printed digit, so is every figure of a bench without the phase logic; the moves listed over 2% are the
    drive change below (a design change, not the option).
N2. **sfdr's transient at tt stopped on a too-small time step at a hold edge** (quarter 2, 9.51039 us, "trouble
    with node trk", run 1). Found by scratch runs of that quarter to 9.7 us: it passes with the s_in PMOS at half
    width, with the s_in / s_in_b drivers at drive 2, and with a 0.5 ns step limit. Cause in the design: the s_in
    nets carry 185 fF (s_in) and 291 fF (s_in_b) since DR31 (helper C), driven by sg13g2_nor2_1 and sg13g2_nand2_1
    (and s_rst shares them); the gap at ff, 0 C, 1.32 V had fallen to 1.13 ns (run 1). Fix: drive 2 (sg13g2_nor2_2,
    sg13g2_nand2_2). Run 2: phase_gap_ff_cold 1.360 ns, phase_gap 1.862 (tt), 2.648 (ss_cold), 1.582 ns (ff_hot);
    flow slack 0.536 ns (slow), 0.322 ns (fast; was 0.569 and 0.393); logic_tb 0 failures in 10101 checks, least gap
    2.31 / 3.64 / 1.56 ns (typ / slow / fast Liberty); idd 28.34 uA (tt); sfdr 90.3 dB at tt (issue 7: 78.5 dB; the
    flatter s_in of DR31).
N3. **cm_track_mc now misses at one of CI's 8 samples: 14.46 mV at sample 3** (run 2; 3.81-9.18 mV at the other
    seven). Cause: signoff's mismatch draw follows the netlist's devices; with the phase logic at 24 cells and the
    drawn sampler, sample k is another part than at bb11188 (sample 2: -7.76 mV at full scale then, +4.45 mV now),
    and DR29's rate (10 of 30 over 10 mV) shows on this draw. The row is pending after the held CM's three recorded
    attempts (above, M1-M3); a CM trim of the CMFB's reference is the next step. No seed was chosen.
N4. **The schedule, measured** (tools/schedule.py on the run folders): run 2, railtrim alone, 7,528 core-seconds
    (settle 1,428, cm_track 1,015, sfdr 875, boost_loop 685, gain 686, function 675, trim 658, macro_start 357,
    model 225, headroom 182, the four faults' reruns 413, the rest under 100 each; run 2's wall time 17.0 minutes on
    8 cores); helper A's estimate from single-core runs was
    12,300: the per-run seconds under CI's full load are not those of bb11188's CI figures scaled. reltol stays at
    1e-4 (helper A measured 0.71 of the time at 1e-3 on gain; not needed).
    The clean-clone `.ci/run` at 6555484 (an empty HOME, a clone beside a copy of the shared folder): exit 0 in
    1108 s (18 min 28 s) on 8 cores; its schedule 7,704 core-seconds (railtrim 7,661 with the faults' reruns, core
    31, sampler 12), about 64 minutes on a 2-core machine if the runs scale.
    A second clean-clone `.ci/run` at 5e179a2 (this issue's last code; later commits are notes): exit 0 in 1149 s
    (19 min 9 s), schedule 8,007 core-seconds (railtrim 7,963, core 32, sampler 12), every figure of its values.csv
    equal to 6555484's; railtrim SIGNOFF OPEN, core and sampler SIGNOFF PASS.
    A third, at 1a8dba7 (after the review's mends: core.tcl sources paint.tcl, logic_tb's LAG macro, the whole
    sum printed), run as `HOME=$d/home CI=true bash .ci/run` in a clone beside a copy of the shared folder: exit 0 in
    1212 s (20 min 12 s), the whole schedule 8,451 core-seconds as make test now prints it (railtrim 8,407, core 35,
    sampler 10), every figure equal to 5e179a2's. signoff notes for gain, function and cm_track that an operating
    point (at ss_cold) "converged only by ngspice's transient fallback, so a node may float or be unsettled": it is
    N1's ramped start; those benches read their figures hundreds of ns later in the transient (settle against a 5 us
    hold), and no node is left floating by design in track (x on vicm through s_bp, the left plates on the inputs).
N5. **signoff run --release** (nothing may be open; run on each configuration, 2026-12-26): core.toml and
    sampler.toml end SIGNOFF PASS (at 6555484). railtrim.toml ends SIGNOFF FAIL at each of its three runs: at
    081cf00 on the ss_cold operating points, sfdr and cm_track_mc, with the out_of_reach entries read as missing
    files ("there is no file attempt (b), ..."; they were text); at 401ecb3 on cm_track_mc and the same entries; at
    14b9836, with the entries as files (docs/attempts/*.md, one per recorded attempt), on cm_track_mc alone: the
    three out-of-reach rows are reported as failing with may_stand = true (report.json), the stretch row noise as a
    note, and cm_track_mc (pending, not out of reach: a CM trim is the next step) keeps the release open.
N6. **make mc on the final design (40 seeds at tt, extracted core and sampler; make mc at commit f32816c,
    2026-12-26; docs' "Mismatch record"):** the held CM's sigma at full scale 5.80 mV (cmfs_mv at vocm 0.6 V; mean
    1.34 mV, worst 15.62 mV), at zero output 4.54 mV; cm_track_mc over 10 mV in 5 of 40 seeds (worst 17.40 mV at
    sample 16; mean 6.70 mV); the 2.5 mV aim is missed as M0-M3 foresaw (5.47 mV before the drawn sampler, 4.78 mV
    at the best attempt), and a CM trim of the CMFB's reference (M4) stays the next step. The other rows over the
    40: gain_err 0.053% worst (limit 0.5), bias_trim 3.20% worst (limit 4; sample 16 at code 6), all met. The output
    offset (no row): 4.72 mV mean, 16.0 mV sigma, 39.2 mV worst, for issue 13's offset trim.

## Issue 18: the CM loop's second pole at the code that trim sets

Runs are `signoff sim signoff/railtrim.toml BENCH --corner C --samples 0` on the extracted core and sampler,
2026-12-26, unless a note says otherwise; the attempts ran in git worktrees of commit a6d477e with only the change
named, their folders under /work/runs (not kept). "As built" is commit a6d477e.

Q0. **The fault, shown.** cm_loop and its row cm_p2_ratio ran at the nominal code 5 at every corner, but a part runs
    at the code that trim sets: 3 at ss, 8 at ff. Bench cm_loop_trim (benches/cm_p2.py --trimmed: the tester's search
    at 27 C and 1.2 V, then cm_loop with the pins at that code) and project row cm_p2_ratio_trim: **2.026 at ss_cold
    (code 3), 1.828 at ff_hot (code 8)**, 2.792 at tt (code 5), the track case the least at each; cm_pm there 72.6
    and 68.9 deg. At ss_cold the track fit has a real pole at 3.48 MHz, the CC zero at 2.07 MHz and a complex pair
    at 5.37 +- 2.11j MHz (f_u 1.716 MHz); at ff_hot 3.52 MHz, 2.30 MHz and 4.40 +- 3.11j (f_u 1.926). Cost: 70, 114
    and 66 core-seconds a corner (the search 55, 64 and 50).
Q1. **Cause: where the control stack's closed poles lie.** Stage by stage at ss_cold, code 3 (a scratch copy of the
    run with a CM current injected at the outputs, then at do; node-voltage ratios fitted): the CMFB stage do/vo has
    its pole at 6.6 MHz (the M5 diode), the stack ctl_o/do a zero at 2.58 MHz and a pair at 4.66 MHz with damping
    0.90, the OTA ctl_o/vo one pole; their product matches cm_loop's T within 0.5% and 1 deg from 0.3 to 8 MHz. So
    the fit's "real pole above the zero" is one root of the stack's pair, split or not. The stack's local loop
    (ctl_o -> M8 -> k -> MSF, CC across MSF) is nearly an integrator crossing at w_c = gm8 / (C_o + C_k (1 +
    C_o / CC)), C_o the split tails' and M8's gates, with a zero at w_z = gmf / CC; its margin is about atan(w_c /
    w_z) less about 10 deg of further poles, and closed, its poles are the roots of s^2 + w_c s + w_c w_z. As built
    r = w_c / w_z is about 4.3 (boost_pm's loop c 66.4 deg at ff_hot): the roots sit at the boundary of real and
    complex (r = 4), two poles near 0.37 and 0.63 w_c, the lower 1.5-1.7 times the zero, where the fit's doublet
    factor 1.5 lies, so the bias decides whether it counts. A second pole clear of 2.2 f_u,CM needs w_c well above
    about 6 f_u,CM: more gm8 per unit of ctl_o's capacitance (C_o is set by M8's and the split tail's area, the held
    CM's sigma), or a lower f_u,CM (G_cm, the held CM's accuracy).
Q2. **Attempt 1: raise the zero (r down to about 2, a clean complex pair).** (a) The follower MSF and its sink MSB at
    twice the current (MSF 2 x 0.5 / 4 um, MSB 2 x 1 / 2 um, +0.53 uA); (b) CC at 10 x 10 um (was 14 x 14). Both
    drawn (signoff run signoff/core.toml: DRC, LVS, dc_gain pass), then cm_loop_trim, cm_loop and boost_loop at the
    three corners: (a) cm_p2_ratio_trim 3.54 (ff_hot) to 3.88, cm_p2_ratio 3.50-3.91, cm_pm 73.3 deg; (b) 3.17-3.53,
    3.13-3.57, 72.5 deg. **Not kept: boost_pm fails**, loop c at 54.62 / 57.27 / 59.67 deg (a) and 54.53 / 57.18 /
    59.63 deg (b) at ff_hot / tt / ss_cold against 60 (as built 66.42 / 68.48 / 70.29).
    Scratch runs the other way (edits of the extracted netlist in copies of the ss_cold and ff_hot runs, not drawn):
    MSF at half or a quarter of its current, CC at twice its area, or both, put the zero at 0.6-1.4 MHz, near f_u,CM;
    the track fit at ff_hot then reached no order within 1% (2.8-18% worst residual), the hold fit at full scale at
    ss_cold found a complex pair near 1.6 MHz against two real zeros (cm_p2 2.05-2.30), and cm_pm fell to 61-65 deg.
Q3. **Attempt 2: a lower f_u,CM at zero output (degeneration R1, R2 at 24 um segments, about 200 kOhm; was 18).**
    G_cm0 19.68 uS (22.60) at tt, G_cm at full scale 16.50 (16.38). cm_p2_ratio_trim 2.752 (ss_cold) to 3.162,
    cm_p2_ratio 2.80-3.08, cm_pm 73.7 deg, boost_pm 66.44 deg, cm_hold_gain 9.19 dB (8.46). But the held CM: cm_track
    8.877 mV at ss_cold (6.225), cm_track_lowv_hot 9.868 mV there (6.687; limit 10), cmfs_mv at tt 2.29 mV (0.65);
    cm_track_mc 15.07 mV at sample 3 (14.46), 3 of CI's 8 over 10 mV (1), the same devices and so the same draw;
    headroom's CMFB at ss_cold -93.9 mV (-85.85). No listed miss moved by a tenth. **Not kept**, by judgment: it buys
    a stable loop's fit with the held CM's accuracy, the macro's known weakness, and leaves cm_track_lowv_hot 1.3%
    from its limit (R1's note: V_d at zero output rises with R, and so does every ratio error's share of held CM).
Q4. **Attempt 3: a faster stack, the control mirror at 3:1** (M7 6 fingers, M8 12 fingers of the split tail's
    1 x 4 um, so split : M8 = 4 : 3, MC8 0.6 um, MC8B 12 fingers; +1.07 uA; issue 12's M3 without its longer L):
    drawn (core 23,098 um2, was 22,685; DRC and LVS pass), trim/mirror_ratio.json regenerated, then the whole
    `signoff run signoff/railtrim.toml` in the work tree: cm_p2_ratio 2.962-4.176, cm_p2_ratio_trim 3.002-4.038,
    boost_pm 68.48 deg, cm_pm 66.76 deg (68.85), cm_track 7.116 mV (6.225), cm_track_lowv_hot 7.472 mV, cm_track_mc
    12.75 mV (a new draw), idd 29.42 uA (28.34; limit 30). **Not kept: bias_trim_mc fails** at sample 1, 4.264%
    against 4 (as built 1.153% worst of 8): the procedure estimated -2.19% and the bias sits at -4.09% at 1.2 V,
    the part's IDD / I_bias 2.0% above the typical ratio (14.33 against 14.05 at code 6). With I_M8 = (3/4) I_split
    (was 1/2) the supply current carries 1.5 times as much of the split current's spread; the finger count's new
    draw does not let a run separate that from the draw itself. And phase_gap_ff_cold gave no value: function's
    transient at ff, 0 C, 1.32 V stopped at 6.0 us (timestep too small, node vocm).
Q5. **State after three recorded attempts:** none kept; the circuit is as built. cm_p2_ratio_trim stays unmet,
    2.026 (ss_cold) and 1.828 (ff_hot) at the trimmed codes (2.792 at tt), in signoff/pending; cm_p2_ratio at the
    nominal code stays met (2.727 least). The loop is stable there (cm_pm 72.6 and 68.9 deg at the trimmed codes).
    The levers left each cost a held row: M8's current with the trim's sensitivity solved first (attempt 3), or f_u,CM
    once a CM trim takes the held CM's ratio errors (issue 12, M4), after which attempt 2's cost would no longer bind.
Q6. **The clean-clone `.ci/run` at 3167189** (`HOME=$d/home CI=true bash .ci/run` in a clone beside a copy of the
    shared folder, 8 cores): exit 0 in 1928 s (32 min 8 s), over the 30-minute aim; railtrim SIGNOFF OPEN, core and
    sampler SIGNOFF PASS; every figure of the datasheet's table equal to 6555484's but the new row (cm_p2_ratio_trim
    2.026 / 1.828 / 2.792, as Q0). The whole schedule 13,563 core-seconds (railtrim 13,501, core 45, sampler 16)
    against 8,451 at 1a8dba7: cm_loop_trim adds 260 of them, and the benches that this issue left alone ran 1.6 to
    1.9 times their issue-12 figures (settle 2,669 against 1,428, sfdr 1,540 against 875, gain 1,160 against 686):
    this machine runs the same decks slower (gain at tt alone, two runs in parallel on an idle machine: 85 s wall,
    where helper A measured 37 s a run at issue 12). Not changed under this issue; recorded.
