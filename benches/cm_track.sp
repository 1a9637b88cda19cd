* cm_track: output common mode at the end of hold against vocm (rows cm_track, cm_track_mc)
* The whole railtrim macro (logic, sampler, core, bias) over one 1 MS/s period of the standard clock. Cases: held output
* 0 and full scale (0.3 V differential input, +-0.15 V per side), each at vocm = 0.58, 0.60 and 0.62 V.
* Figure: err_mv = the worst |(outp + outn)/2 - vocm| at hold rise + 450 ns = 960 ns; each case prints cmerr_mv.
* Also printed, signed, for the mismatch record (`make mc`, docs/mismatch.md; no row reads them): cm0_mv and cmfs_mv,
* (outp + outn)/2 - vocm at vocm = 0.6 V with the held output at 0 and at full scale.
* The figure reads the macro's pins only, so the bench runs on the extracted core as on the schematic; the ratios
* that set the held CM (M8 against the split tail, the replica's V_S) are printed by the design bench cm_ratio,
* which probes devices by name and needs --schematic.
* Time step: at most 2 ns (the step control still shortens it at every clock edge), as gain and function (I7); against
* 1 ns every case moved by under 0.5 uV (err_mv 2.4728 against 2.4732 mV at tt, 6.2142 against 6.2144 mV at ss_cold,
* 5.7922 against 5.7925 mV at tt, 1.08 V, 85 C: signoff sim cm_track, extracted core, 2026-12-26, against the
* clean-clone .ci/run at 22adcc5; design notes, issue 7, J4).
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
foreach v 0 0.3
  foreach c 0.58 0.6 0.62
    alterparam vref = $c
    alterparam vin = $v
    reset
    tran 2n 1u
    meas tran cme FIND v(outc) AT=960n
    let cmerr_mv = 1000*abs(cme)
    let cm_mv = 1000*cme
    print cmerr_mv
  end
end
* The six cases ran as plots tran1 .. tran6.
let cases = vector(6)*0
let cases[0] = tran1.cmerr_mv
let cases[1] = tran2.cmerr_mv
let cases[2] = tran3.cmerr_mv
let cases[3] = tran4.cmerr_mv
let cases[4] = tran5.cmerr_mv
let cases[5] = tran6.cmerr_mv
let err_mv = vecmax(cases)
print err_mv
let cm0_mv = tran2.cm_mv
let cmfs_mv = tran5.cm_mv
print cm0_mv
print cmfs_mv
.endc
.end
