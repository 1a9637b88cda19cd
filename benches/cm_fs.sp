* cm_fs: the held output common mode under mismatch at vocm 0.6 V, at zero and full-scale output: a two-case screen of
* cm_track (design bench, no row)
* The held CM is the CMFB's input-referred error (ratio errors times V_d; design notes, issue 6, S1-S4, and issue 12,
* M0-M4), and its spread over mismatch seeds is the figure issue 12 (DR29) sets a target on: sigma of cmfs_mv <= 2.5 mV
* over 40 seeds at tt. cm_track runs six cases per sample (about 110 s); this deck is cm_track's netlist, line for line,
* with only its two cases at vocm = 0.6 V (vin 0, then 0.3 V), so that a seed draws the same part as in cm_track (the
* draw is fixed by the seed and the netlist's instance order, and the control section draws nothing): cm0_mv and
* cmfs_mv here equal cm_track's for the same sample (samples 1 and 2 on the extracted core: cmfs_mv 1.006011 and
* -5.895779 mV in both, signoff sim cm_fs / cm_track --corner tt --samples 2, 2026-12-26). Both cases, so that a
* CM trim's residual (set at one output level, read at the other) can be read per seed (design notes, issue 12, M4).
* Cost: two 1 us transients, about 37 core-seconds a sample at tt on the extracted core (40 samples 1,473
* core-seconds; the one-case version of commit 18b0ce3 took half). Screen: signoff sim signoff/railtrim.toml cm_fs
* --corner tt --samples N.
* Figures: cm0_mv and cmfs_mv = (outp + outn)/2 - vocm at hold rise + 450 ns = 960 ns, signed, at zero and full scale.
.include spice/railtrim.spice
.include benches/include/macro_env.spice
.param vin = 0 vref = 0.6
Vd vd 0 {vin}
Binp inp_s 0 V = {vincm} + 0.5*v(vd)
Binn inn_s 0 V = {vincm} - 0.5*v(vd)
Rinp inp_s inp 1k
Rinn inn_s inn 1k
* The output reference of this case (vocm itself comes from the corner; here it is stepped around it).
Vref vref 0 {vref}
Xdut vdd vss inp inn outp outn trk trk_e hld vref vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
Boc outc 0 V = (v(outp) + v(outn))/2 - v(vref)
.save v(outc)
.control
set num_threads=1
alterparam vref = 0.6
foreach v 0 0.3
  alterparam vin = $v
  reset
  tran 2n 1u
  meas tran cme FIND v(outc) AT=960n
  let cm_mv = 1000*cme
end
* The two cases ran as plots tran1 (zero output) and tran2 (full scale).
let cm0_mv = tran1.cm_mv
let cmfs_mv = tran2.cm_mv
print cm0_mv
print cmfs_mv
.endc
.end
