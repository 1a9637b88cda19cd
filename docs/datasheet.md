# railtrim-sampler: datasheet

railtrim-sampler is a fully differential, bottom-plate, flip-around track-and-hold hard macro for the 1 MS/s sensor
ADC of a wearable chip, built in IHP SG13G2 with sg13_lv devices only. It samples a 0.6 Vpp differential input onto
two 1 pF MIM capacitors (cap_cmim) and, in hold, flips them around a telescopic NMOS-input OTA with gain-boosted
cascodes, so that the held differential output equals the sampled input; the specification asks it to settle to
0.1% within 450 ns of hold.
A continuous-time common-mode loop (its error amplifier drives split tail devices at half the main tail's width) holds
the output common mode at a reference. A constant-gm beta-multiplier sets every current; its rppd resistor is split
into binary segments on four static trim pins, and `trim/trim.py` is the tester procedure that picks the code. The
design aims at about 36 uW (specification); the measured supply current is the `idd` row below.

This file has two parts. The hand-written part (this one) states what the macro is, how to use it and where each
figure comes from; it quotes no simulated figure. The generated part ([Results](#results-generated)) holds every
row's figure, written by `tools/datasheet.py` from one signoff run, and the plots are drawn by `tools/plots.py` from a
run's folders; each names the run that made it. `make datasheet RUN="..." BUILD=build/signoff` regenerates both from
one run (below).

## Pins

The top level is `railtrim` in `spice/railtrim.spice` (hand-written SPICE; `railtrim_open` is the same macro with
the common-mode loop's control node brought out as `ctl_o`/`ctl_i`, for the loop benches only).

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.08-1.32 V, 0 V | one supply for the whole macro |
| inp, inn | in | 0.6 V common mode, 0.6 Vpp differential full scale | the input, from its source through 1 kOhm per side |
| outp, outn | out | 0.6 V common mode, +-0.15 V per side at full scale | the held output; 1 pF per side |
| trk | in | CMOS, 1 ns edges | track phase |
| trk_e | in | CMOS, 1 ns edges | early-opening copy of track: its fall is the sampling instant (bottom plate) |
| hld | in | CMOS, 1 ns edges | hold phase |
| vocm | in | 0.6 V | output common-mode reference (the CM loop's) |
| vicm | in | 0.7 V | OTA input common-mode reference: the capacitors' top plates x in track; the bias replica |
| t0, t1, t2, t3 | in | static CMOS | bias trim code, t3 the MSB; code 0..15 raises the bias resistor, so the bias current falls as the code rises; nominal code 5 (`xschem/bias.sch`, `benches/include/code_nom.spice`) |

## Operating conditions

As the specification states them, and as every bench applies them:

| condition | value | how the benches apply it |
|---|---|---|
| supply | 1.08 to 1.32 V | corners tt 1.2 V, ss_cold 1.08 V, ff_hot 1.32 V; project rows also at 1.08 V with 85 C |
| temperature | 0 to 85 C | tt 27 C, ss_cold 0 C, ff_hot 85 C; the logic's fastest case at ff, 0 C, 1.32 V |
| process | sg13_lv devices; rppd, cap_cmim | tt; ss with wcs passives; ff with bcs passives; 8 fixed mismatch seeds at tt |
| sample rate | 1 MS/s | period 1000 ns (timing below) |
| input | 0.6 V common mode, 0.6 Vpp differential full scale, through 1 kOhm per side | `benches/include/macro_env.spice` |
| references | vocm 0.6 V, vicm 0.7 V | each through 1 kOhm with 10 pF of decoupling at the pin, a reference buffer's output (`benches/include/chip_pins.spice`) |
| clocks | three phases, 1 ns edges | through kit clock buffers (sg13g2_buf_2) on their own supply (`chip_pins.spice`) |
| load | 1 pF per output side | every bench |
| trim | static code on t3..t0 | the nominal code 5 at every corner (before trim): gain, gain_err, idd, function, cm_track, dc_gain, cm_pm, cm_p2_ratio, cm_hold_gain, dm_pm, boost_pm, headroom_margin, noise, sfdr, model_match, start_cm and bias_code_nominal, with their mismatch and 1.08 V, 85 C twins; the code that `trim/trim.py` picks from whole-macro supply current at 1.2 V and 27 C under the corner's process (after trim): settle, bias_trim and cm_p2_ratio_trim, with their twins; startup at the code nearest 2 uA that its bench picks at the corner |

## Timing

Period 1000 ns (architecture, Timing): trk high 0-500 ns, trk_e high 0-490 ns, hld high 510-990 ns, all edges 1 ns.

- Track (trk high): s_in puts the input on the left plates of the capacitors, s_bp holds the top plates x at vicm,
  and s_rst shorts outp to outn, so that every hold starts from zero differential and no sample remembers the last.
- trk_e falls (490 ns): s_bp opens first; this is the sampling instant, and its charge injection does not depend on
  the signal.
- trk falls (500 ns): s_in and s_rst open.
- hld rises (510 ns): s_fl puts the left plates on the outputs, so the differential output equals the sampled
  differential input.
- The output is valid 450 ns into hold (960 ns); every figure of the held output is read there.

The phase logic (`rtl/phase_logic.sv`, synthesised onto sg13g2 cells) keeps this order whatever the skew or overlap
of the incoming phases: each phase waits, through feedback taken after the switch drivers, for both gates of the
switch that it follows, with one chain of kit delay cells on the hold's permit giving a non-overlap of at least 1 ns
(rows phase_gap and phase_gap_ff_cold below). An hld that rises early delays the hold; a trk that rises early waits for s_fl to open;
neither cuts the track short.

## Trim

The bias current (target 2 uA) is set in production by a code on t3..t0; the bias_code plot below shows the
current against the code, and the bias_trim rows below how close the chosen code lands.

Tester procedure:

1. Hold the macro static in track (trk = trk_e = 1, hld = 0) at 1.2 V and 27 C, and log the macro's supply current
   at each code 0..15, as a CSV with a header naming `code` and `idd_ua` (microamps) or `idd_a` (amps).
   The mirror ratio and the row bias_trim hold for a log taken at 27 C: at a fixed code the bias current moves
   with temperature, so a log taken hot or cold picks another code.
2. Run `python3 trim/trim.py LOG.csv` (`--json` for a machine; `--resolution-ua` gives the tester's resolution,
   0.02 uA by default). It converts each reading to bias current through the mirror ratio IDD/I_bias of a typical
   schematic simulation in the same static state (`trim/mirror_ratio.json`, generated by `trim/make_ratio.py`,
   `make ratio`), prints the code whose estimated bias current is nearest 2 uA, and exits 0.
3. Program that code on t3..t0.

Example: the trim bench writes the simulated tester log that it feeds the procedure into its run folder
(`spec/trim/CORNER/tester_log.csv`). On those of the clean-clone .ci/run at commit ed7c100 (2026-12-26; the procedure
run on them again after that run; the same codes and estimates as on the logs of the runs at f78a2ec and d49cdbf):

    $ python3 trim/trim.py build/signoff/railtrim/spec/trim/tt_temp_27_vdd_1.2/tester_log.csv
    code 5: bias estimated at 2.0018 uA (+0.09% from target)

and code 3 (-0.60%) at the ss process, code 8 (-1.20%) at the ff process, both at 27 C and 1.2 V. The bias_trim row
then holds the chosen code from 1.08 to 1.32 V (its figure below).

It refuses the part (a message on stderr starting `trim: refused:`, exit status 2) when:

| refusal | why the part is not trimmed |
|---|---|
| the log cannot be read, is empty, or its header does not name `code` and `idd_ua`/`idd_a` | no data to trust |
| a line has more or fewer fields than the header | a damaged log |
| a code is not a whole number, or lies outside 0..15 | not a code of this macro |
| a code is missing or repeated | the curve is incomplete or ambiguous |
| a current is not a number, not finite, zero or negative | a failed measurement |
| the current rises from one code to the next by more than the tester's resolution | the data are not monotonic in code: a broken switch or a bad contact |
| 2 uA lies outside the span of code 15 to code 0 | out of trim range |
| the nearest code is still estimated more than 4% from 2 uA | the trim step is too coarse there (the specification's 4% limit) |
| the mirror-ratio file is unreadable or lacks a finite ratio above 1 for every code | no conversion to trust |
| `--target-ua` is not a positive finite number, or `--resolution-ua` not a finite number >= 0 | a wrong call, not a part |

A part that lies between two codes is a good part as long as the nearer code is within 4%. The row bias_trim runs
this procedure on simulated whole-macro supply current at 27 C and 1.2 V under each corner's process, then holds the
chosen code over 1.08-1.32 V; bias_trim_mc does the same over 8 mismatch seeds (figures below).

## Behavioural model

`model/railtrim_th.sv` is the macro as real-number SystemVerilog, for records too long for the transistors (full
linearity, long spectra, the SAR behind the sampler). Its one input vector is {tick, s_fl, s_in, s_bp, vin[23:0]}
(the switch phases as phase_logic drives them, the differential input in uV) and its one output vector the held
differential output in uV: with s_in on it tracks (output reset to 0, as s_rst shorts the outputs), s_bp's fall
samples vin, and with s_fl on it moves as a slew-limited single pole toward gain x the sampled input + offset + the
CM error's share. An illegal phase state (s_fl with s_in or s_bp) drives the output to a marker code and is counted.
The bench `model` (`benches/model.py`) takes the parameters from block runs on the transistors at its corner (a
5-level gain run; a dynamics run with a large step for the slew, a small step for the time constant and a vocm step
for the CM error's share), then runs function's 8-level sequence on the transistors and on the model, co-simulated in
ngspice through d_cosim with Verilator, and prints the worst difference 450 ns into hold (row model_match, at tt).
The model has no switch kick at the start of hold, so it follows the transistors at the end of hold, not in its first
tens of ns (the plot below). Its parameters and match at tt are in the generated part (Behavioural model);
`make linearity` runs it over a 1024-code ramp and a 4096-sample coherent sine into `docs/linearity.md`, which says
from which run its parameters came.

## Plots

Each PNG is drawn by `tools/plots.py` from the run folders of the signoff run named in its title; regenerate them with
`make datasheet` (below). What each bench writes for them is said in the bench's header.

- Held error against input level (bench gain: 5 levels over full scale, read 450 ns into hold, nominal code): the
  corners, and the mismatch samples, whose held error is mostly the OTA's offset (see the offset below).
  ![held error](held-error.png)
- Settling (bench settle, after trim): the distance of the held output from its value after a 5 us hold of the same
  sample, for the 0.6 V differential step each way, against time into hold; the limit is 0.6 mV at 450 ns.
  ![settling](settle.png)
- Common-mode loop gain T(f) (bench cm_loop, Middlebrook at the control node ctl_o/ctl_i, real sampler): the track
  case and both hold cases (outputs at 0 and at full scale).
  ![CM loop](cm-loop.png)
- Differential loop gain T(f) in hold (bench dm_loop, flip-around feedback): held output difference 0 and +-0.3 V.
  ![DM loop](dm-loop.png)
- Bias current against trim code at the corner's supply, and against supply at the nominal code (bench bias_code, the
  bias cell alone; the signoff run holds it at tt, where its row bias_code_nominal runs).
  ![bias current](bias-code.png)
- The behavioural model against the transistors on function's sequence (bench model, tt: the first two periods and
  the difference in each hold).
  ![model against transistors](model-hold.png)
- The drawn core (OTA + CMFB), from its GDS by KLayout (`tools/layout_png.py`, `make layout-png`).
  ![core layout](core-layout.png)
- The drawn sampler (the two Cs as 4 cap_cmim units each in common centroid, P N N P N P P N; side p above, side n
  mirrored below; the TGs beside their plates; x shielded from the phase lines by grounded metal), from its GDS by
  KLayout (`tools/layout_png.py`, `make layout-png`).
  ![sampler layout](sampler-layout.png)

## Where the figures come from

- Schematic, extraction or model: the "simulated" column of the results is derived by `tools/datasheet.py` from
  `signoff/railtrim.toml` (each row's bench and the cells that it lists or instantiates; the core and the sampler
  have a layout key, so every bench that holds them simulates their extraction, capacitance only) and checked
  against the cells that each run folder held. The bias cell and the logic's kit cells are not drawn and stay
  schematics. The drawn sampler alone (signoff/sampler.toml: DRC, LVS, tg_in_tau on the extraction, a plate drawn
  with 3 of its 4 units caught by LVS) ends SIGNOFF PASS in the same run. The model
  row (model_match) compares the behavioural model with the transistors.
- signoff's own status words say "on the schematic" for every row, the extracted ones too; the datasheet does not
  repeat them.
- The noise row is an estimate (.noise plus kT/C), a stretch row; the SFDR row is a stretch row at typical. Where
  the hold noise comes from (the input pair's 1/f noise, the loads, the gain-boost amplifiers and the s_fl switches,
  by device group at each corner, and what meeting 200 uVrms would take) is in docs/design-notes.md, issue 7,
  "Noise sources in hold".

## What is pending

Every row that is not met is listed with its reason in the generated part below (from `signoff/pending`: a locked or
project row's as signoff printed it for the run, a stretch row's as the file read when the part was generated), and so
are the pending items that are not rows.

## Regenerating

    make datasheet RUN="the clean-clone .ci/run at commit XXXXXXX, 2026-12-25" BUILD=build/signoff

reads `$(BUILD)/railtrim` and `$(BUILD)/core` (as `signoff run` leaves them), redraws the PNGs in docs/ and rewrites
the generated parts of this file and of README.md. A missing report, section, file or figure stops it with an error
that names it. `make datasheet-check RUN=... BUILD=...` only checks that the committed generated text matches the run.

## Results (generated)

<!-- BEGIN generated by tools/datasheet.py (make datasheet): do not edit between these markers -->

Generated by `tools/datasheet.py` from the run's `build/signoff/railtrim/report.json`, `build/signoff/railtrim/spec/values.csv` and the run folders beside them, `build/signoff/core/report.json`, `signoff/railtrim.toml`, `signoff/core.toml` and `signoff/pending`. Run: **the clean-clone .ci/run at commit 3167189 (exit 0 in 1928 s on 8 cores; schedule 13,563 core-seconds), 2026-12-26**. Every figure below comes from that run.

signoff's verdict of that run: railtrim **SIGNOFF OPEN**, core **SIGNOFF PASS**. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs passives); mismatch rows draw 8 fixed seeds at tt; `at` rows run their temperature and supply under each corner's process. "Simulated" is derived from the configuration (the row's bench and its cells; the drawn core runs as its extraction) and checked against the cells that each run folder held; signoff's own wording ("on the schematic") is not used, since it says so for the extracted rows too.

### Every row

| row | what | limit | worst | where | per corner | unit | simulated | state |
|---|---|---|---|---|---|---|---|---|
| dc_gain | open-loop differential DC gain, CM loop closed, extracted core | at least 56 | 63.14 | ff_hot | tt 67.60, ss_cold 67.99, ff_hot 63.14 | dB | core extracted; bias schematic | met |
| cm_pm | common-mode loop phase margin, loop closed at its control node (ctl_o/ctl_i), track and hold, outputs at 0 and full scale, extracted core | at least 55 | 68.85 | ff_hot | tt 71.28, ss_cold 72.45, ff_hot 68.85 | deg | core extracted, sampler extracted; bias schematic | met |
| settle | \|output 450 ns into hold - output at the end of a 5 us hold of the same sample\|, 0.6 V differential step both ways, after trim, extracted core | at most 0.6 | 0.01970 | ff_hot | tt 0.01260, ss_cold 0.01460, ff_hot 0.01970 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| gain_err | \|held-output gain - 1\| over full scale, before trim (nominal code) | at most 0.5 | 0.1507 | ff_hot | tt 0.03803, ss_cold 0.03901, ff_hot 0.1507 | % | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| gain_err_mc | held-output gain error with mismatch, typical corner, before trim | at most 0.5 | 0.04597 | tt sample 2 | 8 samples at tt, 0.03399 to 0.04597 | % | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| idd | average supply current over a 1 MS/s period, nominal code | at most 30 | 28.34 | tt | tt 28.34 | uA | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| bias_trim | worst \|Ibias/2 uA - 1\| from 1.08 to 1.32 V at the code that the trim procedure picks from whole-macro supply current at 1.2 V, 27 C | at most 4 | 2.317 | ff_hot temp=27 vdd=1.2 | tt temp=27 vdd=1.2 0.2266, ss_cold temp=27 vdd=1.2 0.5140, ff_hot temp=27 vdd=1.2 2.317 | % | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| bias_trim_mc | bias error after trim with mismatch, typical corner | at most 4 | 1.153 | tt sample 7 | 8 samples at tt, 0.2412 to 1.153 | % | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| function | whole circuit with its logic: worst \|held output - sampled input\| over a full-scale sequence at 1 MS/s | at most 3 | 0.5221 | ff_hot | tt 0.1355, ss_cold 0.1505, ff_hot 0.5221 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| dm_pm | differential loop phase margin in hold (flip-around feedback), loop closed | at least 60 | 84.72 | ss_cold | tt 86.15, ss_cold 84.72, ff_hot 86.09 | deg | core extracted, sampler extracted; bias schematic | met |
| cm_track | worst \|output CM - vocm\| at end of hold, held outputs at 0 and full scale, vocm 0.58 to 0.62 V | at most 10 | 6.225 | ss_cold | tt 2.549, ss_cold 6.225, ff_hot 3.031 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| cm_track_mc | output CM error with mismatch (CMFB pair offsets), typical corner | at most 10 | 14.46 | tt sample 3 | 8 samples at tt, 3.812 to 14.46 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | missed, pending |
| startup | from the supply reaching 95% (ramps of 1 us and 100 us from 0 V) to bias within 2% of its final value | at most 20 | 1.126 | ss_cold | tt 0.9869, ss_cold 1.126, ff_hot 0.8764 | us | bias schematic | met |
| model_match | \|model - transistors\| held output at end of hold, model parameters from block benches at the same corner | at most 0.5 | 0.004700 | tt | tt 0.004700 | mV | behavioural model against core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| logic_bench | self-checking bench of the phase logic around the behavioural model | at most 0 | 0 | tt | tt 0 | failures | behavioural model and RTL, no transistors | met |
| logic_checks | comparisons that the logic bench made | at least 100 | 10101 | tt | tt 10101 | checks | behavioural model and RTL, no transistors | met |
| logic_reset | outputs unknown after power-up and reset in Icarus | at most 0 | 0 | tt | tt 0 | outputs | no transistors (the phase logic's own Icarus or OpenROAD run) | met |
| flow_route | detailed-route violations of the phase logic in the kit's stock OpenROAD flow | at most 0 | 0 | tt | tt 0 | violations | no transistors (the phase logic's own Icarus or OpenROAD run) | met |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.5357 | tt | tt 0.5357 | ns | no transistors (the phase logic's own Icarus or OpenROAD run) | met |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.3224 | tt | tt 0.3224 | ns | no transistors (the phase logic's own Icarus or OpenROAD run) | met |
| noise | estimate: differential input-referred noise from .noise plus kT/C | at most 200 | 246.7 | ff_hot | tt 215.7, ss_cold 214.7, ff_hot 246.7 | uVrms | core extracted, sampler extracted; bias schematic | stretch, missed (an estimate: .noise plus kT/C), pending |
| sfdr | 0.5 Vpp coherent tone near 480 kHz, 64 samples | at least 60 | 90.34 | tt | tt 90.34 | dB | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | stretch, met |
| settle_lowv_hot | project row (issue 4, case 1): settle at 1.08 V and 85 C, after trim at 27 C and 1.2 V | at most 0.6 | 0.01630 | ff_hot temp=85 vdd=1.08 | tt temp=85 vdd=1.08 0.01260, ss_cold temp=85 vdd=1.08 0.01150, ff_hot temp=85 vdd=1.08 0.01630 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| phase_gap_ff_cold | project row (DR15): phase_gap at ff, 0 C, 1.32 V (the logic's fastest case) | at least 1 | 1.360 | ff_hot temp=0 vdd=1.32 | ff_hot temp=0 vdd=1.32 1.360 | ns | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| boost_pm | project row (DR16): worst phase margin of the core's local loops (Middlebrook at the cascode gates gcp, gcn and at the control device M8's gate; the control stack with the CM loop open), hold load, outputs at 0 and +-full scale; the bench cuts the loops in its own copy of the (extracted) core | at least 60 | 66.42 | ff_hot | tt 68.48, ss_cold 70.28, ff_hot 66.42 | deg | core extracted, sampler extracted; bias schematic | met |
| start_cm | project row (DR1): output CM error 11.5 us after the supply starts from 0 V, clock running; cm_track's limit | at most 10 | 2.660 | ss_cold | tt 0.09650, ss_cold 2.660, ff_hot 1.690 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| cm_track_lowv_hot | project row (DR23 review, lesser): cm_track at 1.08 V and 85 C, where the PMOS stack is shortest | at most 10 | 6.687 | ss_cold temp=85 vdd=1.08 | tt temp=85 vdd=1.08 5.865, ss_cold temp=85 vdd=1.08 6.687, ff_hot temp=85 vdd=1.08 5.122 | mV | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| gain_err_lowv_hot | project row (issue 4, case 1): gain_err at 1.08 V and 85 C | at most 0.5 | 0.2790 | ff_hot temp=85 vdd=1.08 | tt temp=85 vdd=1.08 0.1530, ss_cold temp=85 vdd=1.08 0.1058, ff_hot temp=85 vdd=1.08 0.2790 | % | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |
| headroom_margin | project row (DR3): least V_DS - V_DS,sat over the core's devices, hold operating point, outputs forced to 0.43-0.77 V | at least 0 | -132.8 | ff_hot | tt -74.66, ss_cold -85.85, ff_hot -132.8 | mV | core extracted; bias schematic | missed, pending |
| cm_p2_ratio | project row (DR30): least f_p2 / f_u,CM over cm_loop's cases (track, hold at 0 and full scale), f_p2 the second pole of a rational fit N(s)/D(s) of the measured complex T over f_u/10..10 f_u (lowest order within 1% worst relative residual, pole-zero doublets left out), extracted core | at least 2.2 | 2.727 | ss_cold | tt 2.792, ss_cold 2.727, ff_hot 2.751 | ratio | core extracted, sampler extracted; bias schematic | met |
| cm_p2_ratio_trim | project row (issue 18): cm_p2_ratio at the code that the trim procedure picks at 27 C and 1.2 V under the corner's process (cm_loop's three cases, the same fit), extracted core | at least 2.2 | 1.828 | ff_hot | tt 2.792, ss_cold 2.026, ff_hot 1.828 | ratio | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | missed, pending |
| cm_hold_gain | project row (DR13): least CM loop gain \|T\| at 10 kHz in hold (x floating on Cs, well above its 1 GOhm DC path's pole), outputs at 0 and full scale, real sampler | at least 20 | 8.456 | ss_cold | tt 13.89, ss_cold 8.456, ff_hot 16.74 | dB | core extracted, sampler extracted; bias schematic | missed, pending |
| bias_code_nominal | project row (DR6): bias current at the nominal code, tt (half a step is about 2.3%; this holds 2.5%) | at least 1.95, at most 2.05 | 2.002 | tt | tt 2.002 | uA | bias schematic | met |
| tg_in_tau | project row (DR4): (1 kOhm + worst s_in R_on over 0.43-0.77 V) x Cs | at most 49 | 1.753 | ss_cold | tt 1.250, ss_cold 1.753, ff_hot 1.049 | ns | sampler extracted | met |
| tg_in_ron_var | project row (DR5, DR31): s_in R_on variation over 0.475-0.725 V, at every corner (ss_cold, 1.08 V, where both devices sit near threshold at mid-rail, sets s_in's size) | at most 300 | 231.7 | ss_cold | tt 61.83, ss_cold 231.7, ff_hot 9.784 | Ohm | sampler extracted | met |
| headroom_lowv_hot | project row (issue 4, case 1): headroom_margin at 1.08 V and 85 C | at least 0 | -159.8 | ss_cold temp=85 vdd=1.08 | tt temp=85 vdd=1.08 -132.9, ss_cold temp=85 vdd=1.08 -159.8, ff_hot temp=85 vdd=1.08 -122.1 | mV | core extracted; bias schematic | missed, pending |
| phase_gap | project row (DR15): least non-overlap gap between s_in/s_bp and s_fl at the TG gates, both gates, both handovers, standard and overlapping clocks | at least 1 | 1.582 | ff_hot | tt 1.862, ss_cold 2.648, ff_hot 1.582 | ns | core extracted, sampler extracted; bias schematic; logic as kit cells (schematic) | met |

### Why each unmet row is unmet (signoff/pending)

A locked or project row's reason as signoff printed it in the run; a stretch row's (signoff does not print it) as signoff/pending reads where this part was generated.

- **cm_track_mc**: 14.458 mV at tt sample 3 against 10 (7 of 8 samples met, 3.81-9.18 mV) (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26): the held CM is the CMFB's input-referred ratio error, which loop gain does not reduce (DR29); with the netlist of issue 12 (phase logic of 24 cells, the drawn sampler) signoff's draw gives other parts than at bb11188, where all 8 met by their draw (design notes, issue 12, integration); three recorded attempts on the CM path's ratio accuracy (design notes, issue 12, held CM, M1-M3) reached 4.78 mV sigma at best and failed cm_track at ss_cold; next step a CM trim of the CMFB's reference (a ratio step at MEG or MLR set at the tester at full scale; residual sigma about 0.59 mV over the same 40 seeds, M4)
- **noise**: stretch row noise unmet: 215.7 (tt), 214.7 (ss_cold) and 246.7 uVrms (ff_hot) against 200 (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); the hold-phase noise (194.7 uVrms at tt at issue 7) is above the budget's 130 uVrms: in power the input pair 59% (its 1/f alone 128.1 uVrms, 0.8/0.2 um devices), the PMOS loads 22%, the gain-boost amplifiers 11% and the s_fl TGs 6%; the input pair is issue 13's first part (design notes, issue 7, noise sources in hold)
- **headroom_margin**: out of reach (issue 12's review; attempts (b), (a) and 3 recorded): -74.66 (tt), -85.85 (ss_cold), -132.81 mV (ff_hot) (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); a series stack that shares its gate now counts as one device (issue 12): the OTA's worst -30.98 (M3, tt), -19.45 (M2, ss_cold), -132.81 mV (M4, ff_hot), the CMFB's -74.66 (M3a), -85.85 (M4a), -110.28 mV (M4a); x is held at vicm, so the window is about 130 mV short at ff_hot whatever the split (design notes, issue 6, note 15)
- **cm_p2_ratio_trim**: 2.026 (ss_cold, code 3) and 1.828 (ff_hot, code 8) against 2.2 at the codes that trim sets, 2.792 at tt (code 5) (signoff sim cm_loop_trim at each corner, the work tree of commit a6d477e, extracted core and sampler, 2026-12-26): the control stack's local loop crosses only about 4.3 times above its CC zero, so the stack's closed poles sit where real meets complex, the lower one 1.5-1.7 times the zero, and the fit counts it as the second pole as the bias moves (design notes, issue 18, Q1); three recorded attempts, none kept (Q2-Q4): the zero raised failed boost_pm, a lower f_u,CM cost cm_track's margin (cm_track_lowv_hot 9.87 mV of 10), the control mirror at 3:1 failed bias_trim_mc; the loop is stable there (cm_pm 72.6 and 68.9 deg)
- **cm_hold_gain**: out of reach (issue 12's review; its three recorded attempts, 'Recorded attempts of the rows marked out_of_reach', cm_hold_gain 1-3): 13.89 (tt), 8.46 (ss_cold), 16.74 dB (ff_hot) against 20 (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); in hold T = (G_cm - beta g_ds,split) / (beta (g_ds,split + g_ds,M9)) and the CMFB pairs lose 2.8-4.2 dB of G_cm at full scale, so the row needs both a G_cm that holds at full scale and a cascoded tail, which the headroom window cannot hold (design notes, issue 6, integration I9)
- **headroom_lowv_hot**: out of reach with headroom_margin (same attempts): -132.90 (tt), -159.83 (ss) and -122.05 mV (ff) at 1.08 V and 85 C (signoff run --release in the work tree at 401ecb3, extracted core and sampler, 2026-12-26); the CMFB's half-tails the worst at tt and ss (M3a, M4a), the OTA's M3 at ff (-122.05; the CMFB -116.10); the OTA's PMOS cascodes M5, M6 at -92.6 to -103.0 mV (the loads at W/L 3 take V_DS,sat 0.18-0.23 V; design notes, issue 6, note 18)

### Behavioural model (bench model, tt)

The parameters that the model bench took from its block runs on the transistors (extracted core) and the model's match with the transistors, from `build/signoff/railtrim/spec/model/tt/command.log`. Run: the clean-clone .ci/run at commit 3167189 (exit 0 in 1928 s on 8 cores; schedule 13,563 core-seconds), 2026-12-26.

| figure | what | value | unit |
|---|---|---|---|
| model.gain | gain G (held output over input; bench gain-like run, least squares over 5 levels) | 0.9996 |  |
| model.offset_mv | offset (the line's intercept less the CM error's share, cm_dm_gain x cm_err) | 0.01741 | mV |
| model.tau_ns | hold time constant tau (a 20 mV step) | 21.82 | ns |
| model.slew_v_per_us | slew rate (a 0.3 V differential step) | 5.912 | V/us |
| model.cm_err_mv | held output CM error (vs vocm) | 0.2173 | mV |
| model.cm_dm_gain | its effect on the differential output (per unit CM error) | 0.001679 |  |
| model.err_mv | model_match: worst \|model - transistors\| 450 ns into hold, function's 8 levels | 0.004700 | mV |
| model.err_50ns_mv | the same 50 ns into hold (no row: the model has no switch kick) | 22.10 | mV |
| model.err_200ns_mv | the same 200 ns into hold (no row) | 0.01810 | mV |

### Output offset (not a row)

The flip-around holds the OTA's input offset at the output; no row limits it (an offset trim is later work). Over the 8 mismatch seeds of gain_err_mc (bench gain, tt, nominal code; offset_mv, the intercept of the held output's least-squares line): mean +7.03 mV, sigma 14.39 mV (n - 1), worst -22.37 mV; the seeds: -22.37, +21.26, +20.89, +10.84, +14.38, +11.18, +1.80, -1.74 mV. Run: the clean-clone .ci/run at commit 3167189 (exit 0 in 1928 s on 8 cores; schedule 13,563 core-seconds), 2026-12-26.

### Noise (an estimate, stretch row)

Differential input-referred noise, estimated from .noise of the hold configuration (1 kHz to 10 GHz) plus the sampled kT/C of the two 1 pF caps, added in power (bench noise; an estimate that leaves out the correlation of the sampled and hold noise and 1/f noise under 1 kHz, not a transient noise simulation): tt 215.7, ss_cold 214.7, ff_hot 246.7 uVrms against at most 200. signoff: stretch row noise, missed on the schematic: 246.7312 uVrms (at most 200) at ff_hot; 3 values from 214.73 to 246.73, 3 outside. Run: the clean-clone .ci/run at commit 3167189 (exit 0 in 1928 s on 8 cores; schedule 13,563 core-seconds), 2026-12-26.

### The drawn core alone (signoff/core.toml)

Area 22685 um2 (LVS's figure). Run: the clean-clone .ci/run at commit 3167189 (exit 0 in 1928 s on 8 cores; schedule 13,563 core-seconds), 2026-12-26.

| check | item | status | text |
|---|---|---|---|
| drc | core | pass | no violation |
| lvs | core | pass | 49 devices and 14 ports match |
| pex | core | pass | 987.6 fF and 0 resistors of wiring in build/signoff/core/netlists/core.spice |
| spec | dc_gain | pass | 63.14284 dB (at least 56) at ff_hot; 3 values from 63.143 to 67.987 |
| spec | corners | pass | tt, ss_cold, ff_hot |

### Planted faults

| configuration | fault | patch | must fail | caught | text |
|---|---|---|---|---|---|
| railtrim | logic_no_s_in_fb | `tests/faults/logic_no_s_in_fb.patch` | spec:logic_bench | pass | caught by spec:logic_bench: 90 failures (at most 0) at tt |
| railtrim | boost_slip | `tests/faults/boost_slip.patch` | spec:dc_gain | pass | caught by spec:dc_gain: 46.12056 dB (at least 56) at ff_hot; 3 values from 46.121 to 52.058, 3 outside |
| railtrim | cm_sign_pm | `tests/faults/cm_sign_other_diode.patch` | spec:cm_pm | pass | caught by spec:cm_pm: -180 deg (at least 55) at tt; 3 values from -180 to -180, 3 outside |
| railtrim | cm_sign_track | `tests/faults/cm_sign_other_diode.patch` | spec:cm_track | pass | caught by spec:cm_track: 670.1421 mV (at most 10) at ff_hot; 3 values from 447.32 to 670.14, 3 outside |
| core | layout_split_tail | `tests/faults/layout_split_tail_full.patch` | lvs | pass | caught by lvs:core: x1/XM10 is sg13_lv_nmos W=16 L=4 in the schematic and W=24 L=4 in the layout |

### Pending items that are not rows (signoff/pending)

- `held-cm-sigma`: the held CM's sigma at full scale 5.795 mV over make mc's 40 seeds against the 2.5 mV aimed at (cm_track's cmfs_mv at vocm 0.6 V; mean 1.34 mV, worst 15.62 mV; cm_track_mc over 10 mV in 5 of 40 seeds, worst 17.40 mV; make mc at commit f32816c, 2026-12-26; docs' 'Mismatch record'); three recorded attempts (design notes, issue 12, held CM, M1-M3): a smaller V_d (G_cm already at its full-scale optimum), the CMFB pairs, MEP, half tails and MEG at twice the area (0.936 of the sigma), with the control mirror at 3:1 and M8 and the split tail at L 5 (4.78 mV over the 40 seeds before the drawn sampler, but cm_track failed at ss_cold); the sigma needs about 4.8 times the area on every device of the CM chains, which the ctl pole cannot take; next step a CM trim of the CMFB's reference (M4)

<!-- END generated by tools/datasheet.py -->
