* cm_ratio: the ratios that set the held output CM, on cm_track's cases (design bench, no row; DR20, DR21, DR23)
* NEEDS THE SCHEMATIC (signoff sim signoff/railtrim.toml cm_ratio --schematic): it probes core devices and nodes by
* name (@n.xdut...xm8, v(...x2.d8)), which the extracted core renumbers per finger and renames (x2_d8); on the
* extraction its saves fail, and the run fails. cm_track keeps the row's figure (err_mv), from the pins only.
* The whole railtrim macro (logic, sampler, core, bias) over one 1 MS/s period of the standard clock. Cases: held output
* 0 and full scale (0.3 V differential input, +-0.15 V per side), each at vocm = 0.58, 0.60 and 0.62 V.
* cmerr_mv per case as cm_track's, for reference. Also printed, per case, for the ratios that set the held CM (DR21, DR23):
*   vds_m8_mv, vds_split_mv  V_DS of the control device M8 (cmfb, node d8) and of the split tail (the tail node) at
*                            960 ns; ratio_split_m8 = I(M10 + M11) / I(M8) there (2 by design; ratio_err_pct its
*                            error); rs_err_mv = the replica's V_S (bias, node rs) minus the core's tail node at
*                            480 ns, in track, where x sits at vicm as the replica's input does (within 5 mV).
* Summary: vds_err_mv, ratio_err_pct and rs_err_mv = the worst over the cases.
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
.save v(outc) v(xdut.xmacro.xcore.x2.d8) v(xdut.xmacro.xcore.x1.tail) v(xdut.xmacro.xbias.rs)
.save @n.xdut.xmacro.xcore.x2.xm8.nsg13_lv_nmos[ids] @n.xdut.xmacro.xcore.x1.xm10.nsg13_lv_nmos[ids]
.save @n.xdut.xmacro.xcore.x1.xm11.nsg13_lv_nmos[ids]
.control
set num_threads=1
foreach v 0 0.3
  foreach c 0.58 0.6 0.62
    alterparam vref = $c
    alterparam vin = $v
    reset
    tran 1n 1u
    meas tran cme FIND v(outc) AT=960n
    let cmerr_mv = 1000*abs(cme)
    meas tran vd8 FIND v(xdut.xmacro.xcore.x2.d8) AT=960n
    meas tran vtl FIND v(xdut.xmacro.xcore.x1.tail) AT=960n
    meas tran im8 FIND @n.xdut.xmacro.xcore.x2.xm8.nsg13_lv_nmos[ids] AT=960n
    meas tran im10 FIND @n.xdut.xmacro.xcore.x1.xm10.nsg13_lv_nmos[ids] AT=960n
    meas tran im11 FIND @n.xdut.xmacro.xcore.x1.xm11.nsg13_lv_nmos[ids] AT=960n
    meas tran vrs FIND v(xdut.xmacro.xbias.rs) AT=480n
    meas tran vtt FIND v(xdut.xmacro.xcore.x1.tail) AT=480n
    let vds_m8_mv = 1000*vd8
    let vds_split_mv = 1000*vtl
    let vds_diff_mv = 1000*abs(vd8 - vtl)
    let ratio_split_m8 = (im10 + im11)/im8
    let ratio_err = 100*abs(ratio_split_m8/2 - 1)
    let rs_err = 1000*(vrs - vtt)
    print cmerr_mv vds_m8_mv vds_split_mv ratio_split_m8 rs_err
  end
end
* The six cases ran as plots tran1 .. tran6.
compose vdsd values tran1.vds_diff_mv tran2.vds_diff_mv tran3.vds_diff_mv tran4.vds_diff_mv tran5.vds_diff_mv tran6.vds_diff_mv
compose rerr values tran1.ratio_err tran2.ratio_err tran3.ratio_err tran4.ratio_err tran5.ratio_err tran6.ratio_err
compose rse values abs(tran1.rs_err) abs(tran2.rs_err) abs(tran3.rs_err) abs(tran4.rs_err) abs(tran5.rs_err) abs(tran6.rs_err)
let vds_err_mv = vecmax(vdsd)
let ratio_err_pct = vecmax(rerr)
let rs_err_mv = vecmax(rse)
print vds_err_mv ratio_err_pct rs_err_mv
.endc
.end
