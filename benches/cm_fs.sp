* cm_fs: the held output common mode at full scale under mismatch, a one-case screen of cm_track (design bench, no row)
* The held CM is the CMFB's input-referred error (ratio errors times V_d; design notes, issue 6, S1-S4), and its
* spread over mismatch seeds is the figure issue 12 (DR29) sets a target on: sigma of cmfs_mv <= 2.5 mV over 40 seeds
* at tt. cm_track runs six cases per sample (about 130 s); this deck is cm_track's netlist, line for line, with only its
* full-scale case at vocm = 0.6 V (vin 0.3 V, vref 0.6 V), so that a seed draws the same part as in cm_track (the draw
* is fixed by the seed and the netlist's instance order, and the control section draws nothing): cmfs_mv here equals
* cm_track's cmfs_mv for the same sample. Cost: one 1 us transient, about 22 core-seconds a sample at tt on the extracted
* core (40 samples about 900 core-seconds). Screen: signoff sim signoff/railtrim.toml cm_fs --corner tt --samples N.
* Figure: cmfs_mv = (outp + outn)/2 - vocm at hold rise + 450 ns = 960 ns, signed.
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
alterparam vin = 0.3
reset
tran 2n 1u
meas tran cme FIND v(outc) AT=960n
let cmfs_mv = 1000*cme
print cmfs_mv
.endc
.end
