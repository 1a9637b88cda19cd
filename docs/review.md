# railtrim-sampler: the project's review table

One line for each finding of the design review of the plan (DR1-DR12, in the project's design review), for each
case of the second review (issue 4, cases 1-3), for each finding of the review of the first cut (DR13-DR23) and for
each finding of the review of the plan for steps 4-6 (DR24-DR31; DR24-DR27 belong to later steps and stand as
waiting), and for the fault of issue 18: the failing case in short, the test or run that shows it in this project, and its state now. "Now" is the state at the last landing; each state names the run it comes from.

| id | failing case (short) | test or run that shows it | state now |
|---|---|---|---|
| DR1 | CMFB with the wrong sign latches the outputs; .op can sit on the unstable balance; an unwrapped phase can print a good margin | `cm_loop` prints no pm_deg unless Re T > 0 at low frequency (row cm_pm); `macro_start` starts the whole macro from 0 V (project row start_cm); planted fault `cm_sign_other_diode.patch` must fail cm_pm and cm_track | cm_pm met at all corners (86.1-89.9 deg); start from 0 V settles at vocm at tt (0.44 mV), corners as cm_track; the fault is caught (signoff run, faults) |
| DR2 | weak-inversion CMFB linear to +-70 mV: CM loop gain falls at full scale, CM error > 10 mV; no tail headroom at ss_cold | `cm_loop` at outputs 0 and full scale, every corner; `cm_track`/`cm_track_mc` at 0 and full scale, vocm 0.58/0.60/0.62 V | degenerated long-L NMOS pairs built; loop gain falls 2.5 dB at full scale (tt); cm_track met at tt (9.23 mV), missed at ss_cold/ff_hot and with mismatch: pending |
| DR3 | telescopic headroom: tail in triode at ss_cold, stack short of swing at ff_hot | `headroom` bench (project row headroom_margin) at every corner; dc_gain at every corner | superseded by DR14 (issue 6): the headroom rows stay pending after three recorded attempts; the figures there |
| DR4 | TGs at ss_cold, 1.08 V barely conduct: slow track, s_fl pole costs dm_pm | `tg_ron` (project row tg_in_tau) at every corner; dm_pm and settle at ss_cold | tg_in_tau 5.4 ns at ss_cold (limit 49); s_fl pole 295 MHz at ss_cold; dm_pm 87 deg, settle met at every corner |
| DR5 | s_in's R_on peaks at mid-rail: HD3 under the 60 dB SFDR row | `tg_ron` (project row tg_in_ron_var) at tt; `sfdr` | held at every corner since DR31: 61.8 (tt), 231.7 (ss_cold), 9.8 Ohm (ff_hot) (limit 300); SFDR 90.3 dB at tt, stretch row (signoff run --release at 401ecb3, extracted core and sampler, 2026-12-26) |
| DR6 | bias equation without n: R sized so that the top code can't reach 2 uA at ss/wcs | `bias_code` (project row bias_code_nominal) at tt; code sweep brackets 2 uA at every corner; the trim rows | 2.0018 uA at the nominal code (tt); the code sweep brackets 2 uA at every corner with a code to spare (codes 1-2 at ss_cold, 13-14 at ff_hot; signoff sim bias_code, 2026-12-25); bias_trim met |
| DR7 | a 1 GOhm out-to-in loop puts x at 0.6 V, so the printed gain belongs to another bias point | `ota_ac`, `dm_loop`, `noise` hold x at vicm and print x_cm_v | x at 0.7000 V in ota_ac and 0.7004 V in dm_loop (tt); tail V_DS 0.1385 V in ota_ac against 0.1392 V in the hold transient. Since issue 6, session 3 (hold_static with rshunt, extracted core): dm_loop x_cm_v 0.6971 (tt), 0.6968 (ss_cold), 0.7134 V (ff_hot), outside the +-1 mV first stated, inside dm_loop's new 20 mV guard (design notes, issue 6, session 3, S2) |
| DR8 | settle read against a reference 30 ns later, passing a slow circuit | `settle` reads each step against a second run of the same sample with a 5 us hold | built; err_mv 0.0067 (tt), 0.0066 (ss_cold), 0.0069 mV (ff_hot) on the extracted core (signoff run at 4916217, 2026-12-25); DR8's C_L check is DR19's recorded run (no [[fault]]) |
| DR9 | cm_pm can't run on the extracted core: the control node is inside it | core ports ctl_o and ctl_i apart, joined only in `spice/railtrim.spice` | built: ports ctl_o and ctl_i drawn apart (layout/core.tcl), LVS of the core with both pins (signoff/core.toml); cm_loop runs on the extracted core (DR17 line) |
| DR10 | trim procedure passes a part 11% off at its end code | tests/cases/trim: beyond code 0 and beyond code 15 refused, in-range parts accepted (pytest) | passes; the refusal rule was changed by issue 4, case 3 (below) |
| DR11 | phase order: s_bp and s_in opened by one edge; aliased nets leave TG gates floating | `function` also runs with hld rising 5 ns before trk_e falls and prints s_bp's lead; tests/test_gates2spice.py: every TG gate net has exactly one driver; `logic_tb` (rows logic_bench, logic_checks) checks at every sampling edge, on the kit's cell models with typ/slow/fast Liberty delays, that s_bp opens before s_in and s_rst, over 16 skew, overlap and glitch cases | s_bp falls 10.1 ns before s_in in both runs, held error unchanged (0.97 mV both, tt); driver test passes; logic_tb: 0 failures in 8601 checks (signoff sim signoff/railtrim.toml logic_tb, 2026-12-26) |
| DR12 | mirror mismatch moves IDD/I_bias by about 1%; tester state undefined; bias-cell-only IDD misses the OTA | `trim` (bias_trim, bias_trim_mc): whole-macro IDD, static track, mirror ratio from the same state (make ratio) | bias_trim 0.23% (tt), 0.51% (ss_cold), 2.32% (ff_hot); bias_trim_mc 0.23-0.85% over 8 seeds (signoff sim trim, 2026-12-25) |
| issue 4, case 1 | PMOS headroom is worst at 1.08 V and 85 C, a pair no locked corner holds | project rows headroom_lowv_hot, gain_err_lowv_hot, settle_lowv_hot (at 1.08 V, 85 C under every process) | held: headroom -92.7 to -115.7 mV there (pending, step 2); gain error 0.12-0.29% and settle 0.0001-0.0087 mV met |
| issue 4, case 2 | a start-up bench that takes its reference from the end of the same ramp passes a bias that never starts | `startup` takes its reference from the conducting operating point at the corner and code (checked within 10% of 2 uA), reports the last time outside 2%, and prints no figure if the current never settles | held for the plan; built so: with the start-up devices removed (scratch copy, tt) it printed no t_us; startup met, 0.88-1.15 us |
| issue 4, case 3 | the procedure refuses good parts between two codes (2.4% each way > 2.2%), and the budget sums to 4.2% | tests/cases/trim/good_between_codes.csv (rppd 8.4% high) accepted at 2.38%; out of range only when 2 uA lies outside the measured codes' span; a step coarser than the 4% limit still refuses (refuse_step_too_coarse.csv) | held for the plan (the bias cell's steps are 4.7-6.0% in current, half-steps 2.3-2.6% on the needed codes); fixed in trim/trim.py; budget re-split as the case proposes (half step 2.4%, mismatch of IDD/I_bias 0.6%) |
| DR13 | held CM in hold: x floats, the tail's g_ds makes a second CM path; the old hold case read its gain where x's 1 GOhm still held it | `cm_track`, `cm_track_mc`, `cm_track_lowv_hot`, `macro_start` (start_cm) at every corner; `cm_loop` reads the hold loop gain at 10 kHz and takes the hold margin above x's DC pole (project row cm_hold_gain >= 20 dB); fault cm_sign_track | cm_track met at every corner: 2.55 (tt), 6.22 (ss_cold), 3.03 mV (ff_hot); cm_track_lowv_hot met; cm_hold_gain 13.89 (tt), 8.46 (ss_cold), 16.74 dB (ff_hot), out of reach (issue 12's review) with its three recorded attempts (signoff run --release at 401ecb3, extracted core and sampler, 2026-12-26) |
| DR14 | headroom: tail short at ss_cold, NMOS cascode short at ff_hot, PMOS stack short at 1.08 V, 85 C | `headroom` (rows headroom_margin, headroom_lowv_hot; on the extracted core, every finger), three attempts in docs/design-notes.md (issue 6: (b) notes 2-3 and 8, (a) note 16, the third note 17) | out of reach (issue 12's review), three recorded attempts named in the rows: headroom -74.66 (tt), -85.85 (ss_cold), -132.81 mV (ff_hot), lowv_hot -132.90 / -159.83 / -122.05 mV; a stack that shares its gate now counts as one device, the OTA's and the CMFB's worst printed apart (OTA -30.98 / -19.45 / -132.81 mV) (signoff run --release at 401ecb3, extracted core and sampler, 2026-12-26); gain_err, settle and cm_track met at every corner and at 1.08 V, 85 C |
| DR15 | phase order: s_fl's NMOS gate turned on 60 ps after s_in's PMOS gate turned off | each phase waits for both gates of the switch it follows; since issue 12 (DR28) through one chain of 5 sg13g2_dlygate4sd3_1 on the hold permit (was 5 per feedback input); `function` prints the least gap at the TG gates (rows phase_gap at every corner, phase_gap_ff_cold at ff, 0 C, 1.32 V); tests/test_function_gap.py, tests/test_gates2spice.py; the logic bench's overlap cases (`logic_tb`: no overlap of s_fl with s_in, s_rst or s_bp, either gate, and a positive gap at each turn-on) and its planted fault `logic_no_s_in_fb.patch` (s_fl without its s_in term), which must fail logic_bench; the flow's min-delay check of the handover's feedback paths (>= 1 ns, 5% derate, row flow_slack_fast) | phase_gap 1.862 (tt), 2.648 (ss_cold), 1.582 ns (ff_hot) and 1.360 ns (ff, 0 C, 1.32 V); logic_tb 0 failures in 10101 checks, least gap 2.31 (typ), 3.64 (slow), 1.56 ns (fast Liberty); flow slack 0.536 (slow), 0.322 ns (fast); the fault logic_no_s_in_fb caught through logic_tb's two slow-switch cases (90 failures in helper A's scratch run, 2026-12-26) (signoff run --release at 401ecb3, extracted core and sampler, 2026-12-26) |
| DR16 | the boost loops (and any local loop) had no stability bench | `boost_loop`: Middlebrook at each loop's own node (gcp, gcn, and the CMFB control stack at M8's gate, with the CM loop open), hold load, outputs at 0 and +-full scale, every corner, on the extracted core (row boost_pm >= 60 deg); settle's 5 us reference | boost loops p, n 72.5-84.3 deg, the control stack 66.99-75.34 deg, every case at every corner on the extracted core: boost_pm 68.98 (tt), 66.99 (ff_hot), 70.79 deg (ss_cold); on the schematic 69.57, 67.31, 71.46 deg (signoff sim boost_loop at each corner, extracted and --schematic, 2026-12-25). The bench's margin rule was corrected: the stack's cut circuit, with the CM loop open, oscillates at tt on the extraction, so each margin is T's distance from -1 and counts only if a kick into the closed loop dies away; the CM-open copy keeps the split tails' gate load on ctl_o (design notes, issue 6 session 3, B1, B2, B4); after the held-CM redesign of the same session: boost_pm 68.47 (tt), 70.30 (ss_cold), 66.42 deg (ff_hot) (the clean-clone .ci/run at commit 1a95918, extracted core, 2026-12-25) |
| DR17 | cm_loop and dm_loop used ideal Cs and a source on x; a "full-scale track" case would run at zero differential | both load the core with the real sampler, gates static in track and hold; full-scale cases in hold only; each case prints its output difference | built; cm_pm 71.2 (tt), 72.3 (ss_cold), 68.7 deg (ff_hot); dm_pm 86.6, 86.1, 86.4 deg; at ss_cold the hold cases start from the track state (benches/from_track.py; design notes, issue 6, session 3, hold operating point) (the clean-clone .ci/run at commit 1a95918, extracted core, 2026-12-25); what moved to the real sampler: design notes, issue 6, cm part note 4, and notes 24-31 |
| DR18 | references and clocks from ideal sources | benches/include/chip_pins.spice: vocm, vicm through 1 kOhm with 10 pF, clocks through sg13g2_buf_2, in macro_env.spice and benches/macro.py (function, settle, cm_track, gain, idd, sfdr, trim) | built; what moved (design notes 24-31): function 0.1302 -> 0.1311 mV (tt), settle 0 -> 0.0001 mV (tt), cm_track 9.236 -> 9.283 mV (tt), each under 0.05 mV (signoff sim, schematic, issue 2's core, 2026-12-25) |
| DR19 | DR8's fault (C_L doubled) cannot fail settle, and the design is not weakened to make it | one recorded run, C_L doubled in a scratch copy of benches/macro.py | settle err_mv 0.0001 -> 0.0008 mV (tt) and 0.001 -> 0.005 mV (tt process, 1.08 V, 85 C): the 5 us reference sees the slower output (signoff sim settle, tt, schematic, scratch copy of commit d44b3e7, 2026-12-25); no [[fault]] |
| DR20 | G_cm was asked >= 80 uS; it is I_split / V_d, about 16 uS | `cm_loop` prints G_cm (dI_split/dV_ocm) at zero and full-scale output | printed: 22.5 / 16.3 uS (tt), 20.5 / 12.6 (ss_cold), 25.6 / 21.9 (ff_hot) (signoff sim cm_loop, schematic, first-round CMFB, 2026-12-25); each ratio in the CM path now a copy at the same density and V_DS |
| DR21 | control diode M8 at V_DS = V_GS, split tail at V_S: +-10% of split current | M8 held at the tail node's V_DS by a copy of the input device and of the cascode (cmfb MC8, MC8B); `cm_ratio` (design bench, schematic) prints both V_DS and the split-to-M8 current ratio | M8's V_DS within 0.49 mV of the tail node, ratio within 0.025% of 2 (signoff sim cm_ratio, tt, schematic, 2026-12-25); cm_track met at ss_cold and ff_hot (6.39 mV at ss_cold, 2.38 mV at ff_hot, extracted core, same run) |
| DR22 | M8 at 1.8 um2 gives about 18 mV sigma of held CM; area alone puts its pole below f_u,CM | M8 at 2.1 uA (8 fingers of the split tail's finger, ratio 2), MLR and MEG stacks for the references' area; `cm_loop` prints p2_ratio; `cm_track_mc`; `idd` | p2_ratio now from a fit of T(f) (DR30): 2.79 (tt), 2.73 (ss_cold), 2.75 (ff_hot); cm_track_mc misses at one of 8 samples (14.46 mV, DR29); idd 28.34 uA at tt (limit 30) (signoff run --release at 401ecb3, extracted core and sampler, 2026-12-26) |
| DR23 | a "one finger each" replica starves the loads; body bias pushes ff_hot the wrong way | vbp from a replica half-circuit in bias with the main tail's 16 fingers (MRL, MRPC, MRC, MRI, MRT), leg C removed; no p-well; `cm_ratio` prints the replica's V_S against the core's tail node | replica V_S within 0.14 mV of the tail node (signoff sim cm_ratio, tt, schematic, 2026-12-25; limit 5 mV); headroom rows as DR14 |
| DR24 | a larger input pair lowers V_GS at ff_hot; with x at vicm the NMOS cascode M3 loses its last V_DS; the 1/f halving alone still misses noise at ff_hot | the pair is one attempt under a fixed constraint (V_GS at ff_hot within 10 mV of today's); gain, gain_err_lowv_hot, function, boost_loop at ff_hot at negative full scale on the schematic before drawing | waiting: step 5 (the input pair), issue 13 |
| DR25 | the three copies of the input finger (MA1, MRI, MC8) would leave their nodes 63 mV off the tail node if the pair moved alone | every copy moves with the pair; cm_ratio prints each copy's node against the tail node (<= 5 mV) | waiting: step 5, issue 13 |
| DR26 | the first plan's offset trim covers +-31 mV against +-60 mV (4 sigma); a current DAC breaks idd or G_cm; a charge DAC on x costs beta and noise | a resistor-string DAC below vicm as each top plate's track reference (the sampler's ports xrefp, xrefn, drawn in this step); offset.py refusals in sign and magnitude | waiting: step 5, issue 13; the ports xrefp and xrefn exist (on vicm at the top level) |
| DR27 | power-down misses the start-up string, the logic's leakage and a running clock; nodes float | pd-gated pull-up string, pd at the logic's inputs, s_rst's own feedback; idd_pd and wakeup rows | waiting: step 6 (modes) |
| DR28 | CI time: about 20,000 core-seconds at bb11188 (3103 s on 8 cores), past two hours on a 2-core machine; the phase logic's 20 delay cells took about two thirds of each whole-macro transient | one delay chain of 5 cells on the hold permit (24 kit cells, was 37); `tools/schedule.py` prints each bench's runs, the faults, DRC, LVS and extraction and the sum in core-seconds after each configuration's run in `make test`; reltol unchanged | gain deck at tt 77 -> 37 s on one core (helper A's runs, 2026-12-26); railtrim's schedule 7,528 core-seconds, 17.0 minutes on 8 cores (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); the clean-clone `.ci/run`: see the README's run |
| DR29 | cm_track_mc passed CI's 8 seeds by their draw: 10 of 30 parts over 10 mV at the review | three recorded attempts on the CM path's ratio accuracy (design notes, issue 12, held CM, M1-M3); `make mc` (40 seeds) records the spread in docs/mismatch.md; a CM trim of the CMFB's reference named as the next step | unmet: the held CM's sigma at full scale 5.80 mV over make mc's 40 seeds, 5 of 40 over 10 mV, worst 17.40 mV (make mc at commit f32816c, 2026-12-26); 4.78 mV at best in the attempts (before the drawn sampler); with issue 12's netlist CI's own draw now shows it: cm_track_mc 14.46 mV at sample 3 (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); pending |
| DR30 | the CM loop's second pole above 2.2 f_u was not shown (f_135 bound 1.73-2.01) | benches/cm_p2.py fits T(f) of cm_loop's track case with a rational function; project row cm_p2_ratio >= 2.2 at every corner | met: 2.792 (tt), 2.727 (ss_cold), 2.751 (ff_hot), fit residual under 0.8% (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26) |
| DR31 | s_in's R_on variation 2125 Ohm at ss_cold against 300 (held at tt only) | s_in at NMOS 16.8 um (4 x 4.2, L 0.4) and PMOS 42 um (6 x 7, L 0.3); project row tg_in_ron_var at every corner; s_in and s_in_b driven at drive 2 for the 185 and 291 fF they now carry; the sampler drawn (layout/sampler.tcl; signoff/sampler.toml: DRC, LVS, tg_in_tau on the extraction, a plate with 3 of 4 units caught by LVS) | met: 61.8 (tt), 231.7 (ss_cold), 9.8 Ohm (ff_hot) on the extracted sampler; tg_in_tau 1.25 / 1.75 / 1.05 ns; phase_gap_ff_cold 1.360 ns (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26) |
| issue 18 | cm_p2_ratio ran at the nominal code only; at trim's codes the second pole falls under 2.2 f_u,CM | bench cm_loop_trim, row cm_p2_ratio_trim; three recorded attempts (design notes, issue 18) | unmet: 2.026 (ss_cold), 1.828 (ff_hot) (signoff sim, a6d477e); pending |

Figures come from `signoff run signoff/railtrim.toml` on the schematic (2026-12-25) unless the line names another run; the lines of issue 12 name theirs.
Issue 4's cases were entered here, in the project's review table, rather than in a separate file.
