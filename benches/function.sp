* function: the whole railtrim macro with its phase logic, 8 full-scale levels at 1 MS/s
* Row function: worst |held output - sampled input| (differential, mV), read 450 ns into each hold.
* Runs: (1) the standard clock; (2) overlapping phases: hld rising 5 ns before trk_e falls (DR11) and falling 5 ns
* after trk and trk_e rise (hld high 485-1005 ns of each period), so that both handovers wait on the logic's feedback:
* the order must hold (s_bp falls before s_in: bp_lead_*_ns > 0), the error must not move.
* The start from 0 V supply is benches/macro_start.sp.
* The macro's environment is a chip's (benches/include/macro_env.spice: vocm and vicm through a reference buffer's
* 1 kOhm and 10 pF, the clock phases through kit buffers; DR18).
* Row phase_gap (DR15): the least non-overlap gap at the TG gates, gap_ns, printed by benches/function_gap.py from
* the gate waveforms of both runs (gates.txt, gates_overlap.txt, in the run's folder). Definition: a switch is ON
* while either of its gates is past 10% of the supply from its off rail (NMOS gate s_X above 0.1 vdd, PMOS gate s_X_b
* below 0.9 vdd). At 0.13 V of gate drive the kit's sg13_lv devices conduct 0.3% (NMOS, L = 0.4 um) and 0.07% (PMOS,
* L = 0.3 um) of their on current at ff, 85 C, and under 0.02% at ff, 0 C (a DC sweep at V_DS = 50 mV, 2026-12-25;
* constant-current V_th 0.18 and 0.31 V at ff, 85 C), so a switch counted OFF is open. The threshold at 20% of the
* supply would not be: the NMOS then carries 4% of its on current at ff, 85 C.
* gap = the time from one switch's last gate leaving its ON range to the next switch's first gate entering it, over
* every handover of switches that must not be on together: s_in (= s_rst) and s_bp against s_fl, both ways
* (track -> hold and hold -> track), every period of both runs; an overlap prints
* a negative gap. The gates are read at the sampler's pins, after the gate wires (spice/railtrim.spice).
* Time step: at most 2 ns (the step control still shortens it at every clock edge); against 0.5 ns, max_err_mv moved by
* under 0.0001 mV and gap_ns by 0.0014 ns (2.4808 against 2.4794 ns), and the run took 3.5 against about 7 minutes
* (scratch copies of this deck, ss_cold, extracted core, 2026-12-25; design notes, issue 6, integration I7).
.include spice/railtrim.spice
.include benches/include/macro_env.spice
* The input: 8 levels over the 0.6 Vpp differential full scale, in an order that alternates sign, so that a sample
* that remembered the last one would show. It changes 5 ns before each track phase, from the bench through 1 kOhm.
Vd vd 0 PWL(0 -0.300000 995n -0.300000 996n 0.300000 1995n 0.300000 1996n -0.214286 2995n -0.214286 2996n 0.214286
+ 3995n 0.214286 3996n -0.128571 4995n -0.128571 4996n 0.128571 5995n 0.128571 5996n -0.042857 6995n -0.042857
+ 6996n 0.042857)
Binp inp_s 0 V = {vincm} + 0.5*v(vd)
Binn inn_s 0 V = {vincm} - 0.5*v(vd)
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Xdut vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
* The differential output, for the measures.
Bod outd 0 V = v(outp) - v(outn)
.save v(vdd) v(outp) v(outn) v(outd) v(vd) v(xdut.xmacro.s_bp) v(xdut.xmacro.s_in) v(xdut.xmacro.s_fl)
+ v(xdut.xmacro.s_bp_b) v(xdut.xmacro.s_in_b) v(xdut.xmacro.s_fl_b)
.control
set num_threads=1
tran 2n 8u
meas tran ho0 FIND v(outd) AT=960n
meas tran ho1 FIND v(outd) AT=1960n
meas tran ho2 FIND v(outd) AT=2960n
meas tran ho3 FIND v(outd) AT=3960n
meas tran ho4 FIND v(outd) AT=4960n
meas tran ho5 FIND v(outd) AT=5960n
meas tran ho6 FIND v(outd) AT=6960n
meas tran ho7 FIND v(outd) AT=7960n
let half = v(vdd)[0]/2
meas tran tbp WHEN v(xdut.xmacro.s_bp)=$&half FALL=1
meas tran tin WHEN v(xdut.xmacro.s_in)=$&half FALL=1
meas tran tfl WHEN v(xdut.xmacro.s_fl)=$&half RISE=1
let levels = vector(8)*0
let levels[0] = -0.3
let levels[1] = 0.3
let levels[2] = -0.214286
let levels[3] = 0.214286
let levels[4] = -0.128571
let levels[5] = 0.128571
let levels[6] = -0.042857
let levels[7] = 0.042857
let held = vector(8)*0
let held[0] = ho0
let held[1] = ho1
let held[2] = ho2
let held[3] = ho3
let held[4] = ho4
let held[5] = ho5
let held[6] = ho6
let held[7] = ho7
let err_nominal_mv = 1000*vecmax(abs(held - levels))
let bp_lead_nominal_ns = (tin - tbp)*1e9
let fl_after_in_nominal_ns = (tfl - tin)*1e9
print err_nominal_mv bp_lead_nominal_ns fl_after_in_nominal_ns
set wr_singlescale
set wr_vecnames
wrdata gates.txt v(vdd) v(xdut.xmacro.s_bp) v(xdut.xmacro.s_bp_b) v(xdut.xmacro.s_in) v(xdut.xmacro.s_in_b) v(xdut.xmacro.s_fl) v(xdut.xmacro.s_fl_b)
alterparam hld_shift = -25n
alterparam hld_width = 519n
reset
tran 2n 8u
meas tran ho0 FIND v(outd) AT=960n
meas tran ho1 FIND v(outd) AT=1960n
meas tran ho2 FIND v(outd) AT=2960n
meas tran ho3 FIND v(outd) AT=3960n
meas tran ho4 FIND v(outd) AT=4960n
meas tran ho5 FIND v(outd) AT=5960n
meas tran ho6 FIND v(outd) AT=6960n
meas tran ho7 FIND v(outd) AT=7960n
let half = v(vdd)[0]/2
meas tran tbp WHEN v(xdut.xmacro.s_bp)=$&half FALL=1
meas tran tin WHEN v(xdut.xmacro.s_in)=$&half FALL=1
meas tran tfl WHEN v(xdut.xmacro.s_fl)=$&half RISE=1
let levels = tran1.levels
let held = vector(8)*0
let held[0] = ho0
let held[1] = ho1
let held[2] = ho2
let held[3] = ho3
let held[4] = ho4
let held[5] = ho5
let held[6] = ho6
let held[7] = ho7
let err_overlap_mv = 1000*vecmax(abs(held - levels))
let bp_lead_overlap_ns = (tin - tbp)*1e9
let fl_after_in_overlap_ns = (tfl - tin)*1e9
let max_err_mv = tran1.err_nominal_mv
if err_overlap_mv > tran1.err_nominal_mv
  let max_err_mv = err_overlap_mv
end
print err_overlap_mv bp_lead_overlap_ns fl_after_in_overlap_ns
set wr_singlescale
set wr_vecnames
wrdata gates_overlap.txt v(vdd) v(xdut.xmacro.s_bp) v(xdut.xmacro.s_bp_b) v(xdut.xmacro.s_in) v(xdut.xmacro.s_in_b) v(xdut.xmacro.s_fl) v(xdut.xmacro.s_fl_b)
print max_err_mv
.endc
.end
