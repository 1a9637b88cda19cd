* railtrim-sampler: the top level (hand-written).
* A fully differential bottom-plate flip-around track-and-hold: phase_logic orders the switch phases, the sampler
* holds Cs = 1 pF per side, core (telescopic OTA + CMFB) drives the 1 pF loads, bias sets every current (trimmed by t3..t0).
* Leaf cells (core, bias, sampler) come from their xschem netlists; phase_logic from Yosys through tools/gates2spice.py.
.include ../build/rtl/phase_logic.spice

* The whole macro with the common-mode loop open at its control node: ctl_o (CMFB output) and ctl_i (split tail
* gates) are separate ports here so that a bench can measure the loop closed at that node (cm_loop, DR9).
.subckt railtrim_open vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 ctl_o ctl_i
* Switch phases. Each s_X_fb / s_X_b_fb input is tied to the gate net after its driver and its wire, so the
* non-overlap order is closed through the drivers themselves and each phase waits for both gates of the switch it
* follows (DR11, DR15).
xlogic trk trk_e hld s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b vdd vss
+ phase_logic
* Gate wires (estimate until the macro is drawn): each TG gate net runs from the logic to the sampler's switches,
* about 100 um of Metal2 at about 0.1 fF/um to the substrate and its neighbours: 10 fF per net, to ground.
* s_rst and s_rst_b are s_in's and s_in_b's nets in the logic but run to the reset switch on their own wires.
cw_bp s_bp 0 10f
cw_bp_b s_bp_b 0 10f
cw_in s_in 0 10f
cw_in_b s_in_b 0 10f
cw_fl s_fl 0 10f
cw_fl_b s_fl_b 0 10f
cw_rst s_rst 0 10f
cw_rst_b s_rst_b 0 10f
xsamp vdd vss inp inn xp xn outp outn vicm vicm s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b sampler
xcore vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl_o ctl_i core
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
.ends railtrim_open

* The macro as delivered: the CM loop closed.
.subckt railtrim vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3
xmacro vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 ctl ctl railtrim_open
.ends railtrim
