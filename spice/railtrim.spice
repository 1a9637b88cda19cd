* railtrim-sampler: the top level (hand-written).
* A fully differential bottom-plate flip-around track-and-hold: phase_logic orders the switch phases, the sampler
* holds Cs = 1 pF per side, core (telescopic OTA + CMFB) drives the 1 pF loads, bias sets every current (trimmed by t3..t0).
* Leaf cells (core, bias, sampler) come from their xschem netlists; phase_logic from Yosys through tools/gates2spice.py.
.include ../build/rtl/phase_logic.spice

* The whole macro with the common-mode loop open at its control node: ctl_o (CMFB output) and ctl_i (split tail
* gates) are separate ports here so that a bench can measure the loop closed at that node (cm_loop, DR9).
.subckt railtrim_open vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 ctl_o ctl_i
* Switch phases. Each s_X_fb input is tied to the s_X net after its driver, so the non-overlap order is closed
* through the drivers themselves (DR11).
xlogic trk trk_e hld s_bp s_in s_fl s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b vdd vss phase_logic
xsamp vdd vss inp inn xp xn outp outn vicm s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b sampler
xcore vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl_o ctl_i core
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
.ends railtrim_open

* The macro as delivered: the CM loop closed.
.subckt railtrim vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3
xmacro vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 ctl ctl railtrim_open
.ends railtrim
