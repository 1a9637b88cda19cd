# railtrim-sampler: the project's review table

One line for each finding of the design review of the plan (DR1-DR12, in the project's design review) and for each
case of the second review (issue 4, cases 1-3): the failing case in short, the test or run that shows it in this
project, and its state now. "Now" is the state at the last landing; each state names the run it comes from.

| id | failing case (short) | test or run that shows it | state now |
|---|---|---|---|
| DR1 | CMFB with the wrong sign latches the outputs; .op can sit on the unstable balance; an unwrapped phase can print a good margin | `cm_loop` prints no pm_deg unless Re T > 0 at low frequency (row cm_pm); `macro_start` starts the whole macro from 0 V (project row start_cm); planted fault `cm_sign_other_diode.patch` must fail cm_pm and cm_track | cm_pm met at all corners (86.1-89.9 deg); start from 0 V settles at vocm at tt (0.44 mV), corners as cm_track; the fault is caught (signoff run, faults) |
| DR2 | weak-inversion CMFB linear to +-70 mV: CM loop gain falls at full scale, CM error > 10 mV; no tail headroom at ss_cold | `cm_loop` at outputs 0 and full scale, every corner; `cm_track`/`cm_track_mc` at 0 and full scale, vocm 0.58/0.60/0.62 V | degenerated long-L NMOS pairs built; loop gain falls 2.5 dB at full scale (tt); cm_track met at tt (9.23 mV), missed at ss_cold/ff_hot and with mismatch: pending |
| DR3 | telescopic headroom: tail in triode at ss_cold, stack short of swing at ff_hot | `headroom` bench (project row headroom_margin) at every corner; dc_gain at every corner | +1.9 mV at tt, -34.9 (ss_cold), -99.8 mV (ff_hot): pending, next design the isolated p-well input pair (step 2) |
| DR4 | TGs at ss_cold, 1.08 V barely conduct: slow track, s_fl pole costs dm_pm | `tg_ron` (project row tg_in_tau) at every corner; dm_pm and settle at ss_cold | tg_in_tau 5.4 ns at ss_cold (limit 49); s_fl pole 295 MHz at ss_cold; dm_pm 87 deg, settle met at every corner |
| DR5 | s_in's R_on peaks at mid-rail: HD3 under the 60 dB SFDR row | `tg_ron` (project row tg_in_ron_var) at tt; `sfdr` | 151.5 Ohm at tt (limit 300); SFDR 78.5 dB at tt (stretch row) |
| DR6 | bias equation without n: R sized so that the top code can't reach 2 uA at ss/wcs | `bias_code` (project row bias_code_nominal) at tt; code sweep brackets 2 uA at every corner; the trim rows | 2.0018 uA at the nominal code (tt); the code sweep brackets 2 uA at every corner with a code to spare (codes 1-2 at ss_cold, 13-14 at ff_hot; signoff sim bias_code, 2026-12-25); bias_trim met |
| DR7 | a 1 GOhm out-to-in loop puts x at 0.6 V, so the printed gain belongs to another bias point | `ota_ac`, `dm_loop`, `noise` hold x at vicm and print x_cm_v | x at 0.7000 V in ota_ac and 0.7004 V in dm_loop (tt); tail V_DS 0.1385 V in ota_ac against 0.1392 V in the hold transient |
| DR8 | settle read against a reference 30 ns later, passing a slow circuit | `settle` reads each step against a second run of the same sample with a 5 us hold | built; err_mv 0.0001 (tt) to 0.0203 mV (ff_hot); DR8's planted fault that doubles C_L is not built (pending fault-settle-double-cl) |
| DR9 | cm_pm can't run on the extracted core: the control node is inside it | core ports ctl_o and ctl_i apart, joined only in `spice/railtrim.spice` | ports built and used by cm_loop; the core is not drawn yet (pending core-layout) |
| DR10 | trim procedure passes a part 11% off at its end code | tests/cases/trim: beyond code 0 and beyond code 15 refused, in-range parts accepted (pytest) | passes; the refusal rule was changed by issue 4, case 3 (below) |
| DR11 | phase order: s_bp and s_in opened by one edge; aliased nets leave TG gates floating | `function` also runs with hld rising 5 ns before trk_e falls and prints s_bp's lead; tests/test_gates2spice.py: every TG gate net has exactly one driver | s_bp falls 10.1 ns before s_in in both runs, held error unchanged (0.97 mV both, tt); driver test passes |
| DR12 | mirror mismatch moves IDD/I_bias by about 1%; tester state undefined; bias-cell-only IDD misses the OTA | `trim` (bias_trim, bias_trim_mc): whole-macro IDD, static track, mirror ratio from the same state (make ratio) | bias_trim 0.23% (tt), 0.51% (ss_cold), 2.32% (ff_hot); bias_trim_mc 0.23-0.85% over 8 seeds (signoff sim trim, 2026-12-25) |
| issue 4, case 1 | PMOS headroom is worst at 1.08 V and 85 C, a pair no locked corner holds | project rows headroom_lowv_hot, gain_err_lowv_hot, settle_lowv_hot (at 1.08 V, 85 C under every process) | held: headroom -92.7 to -115.7 mV there (pending, step 2); gain error 0.12-0.29% and settle 0.0001-0.0087 mV met |
| issue 4, case 2 | a start-up bench that takes its reference from the end of the same ramp passes a bias that never starts | `startup` takes its reference from the conducting operating point at the corner and code (checked within 10% of 2 uA), reports the last time outside 2%, and prints no figure if the current never settles | held for the plan; built so: with the start-up devices removed (scratch copy, tt) it printed no t_us; startup met, 0.88-1.15 us |
| issue 4, case 3 | the procedure refuses good parts between two codes (2.4% each way > 2.2%), and the budget sums to 4.2% | tests/cases/trim/good_between_codes.csv (rppd 8.4% high) accepted at 2.38%; out of range only when 2 uA lies outside the measured codes' span; a step coarser than the 4% limit still refuses (refuse_step_too_coarse.csv) | held for the plan (the bias cell's steps are 4.7-6.0% in current, half-steps 2.3-2.6% on the needed codes); fixed in trim/trim.py; budget re-split as the case proposes (half step 2.4%, mismatch of IDD/I_bias 0.6%) |

Figures come from `signoff run signoff/railtrim.toml` on the schematic (2026-12-25) unless the line names another run.
Issue 4's cases were entered here, in the project's review table, rather than in a separate file.
