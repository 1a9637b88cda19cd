* dm_loop: differential loop of the railtrim macro in hold (flip-around feedback), loop closed
* Row dm_pm: phase margin of the differential loop, by Middlebrook's double injection at the core's outputs
* (voltage in series, then current into the load side); T = (Tv Ti - 1)/(Tv + Ti + 2). Unless T has the
* negative-feedback sign (real part > 0) at its lowest frequency, the loop has no phase margin: pm_deg = -180.
* Load (DR17): the hold configuration of benches/include/hold_static.spice: the real sampler cell with its gates held
* static in hold (s_fl closed, s_in, s_bp, s_rst open), so the s_fl TGs' R_on and the MIMs' plate parasitics are in
* the loop; the bias is the real cell; 1 pF per output; x's DC path 1 GOhm to vicm.
* Cases: held output difference 0 and full scale both ways (hs_vod = 0, +0.3, -0.3 V, +-0.15 V per side), set by
* the hold configuration's differential DC loop; each case prints the output difference it ran at (od_<case>_v) and
* its margin (pm_<case>); pm_deg is the worst of the three. A case whose .op left x's CM more than 20 mV from vicm
* (x_cm_v) has no margin (-180): the hold's operating point was not reached.
* Written for the datasheet's plot only (tools/plots.py; no figure reads it): dm_loop_t_<case>.txt, per case whose
* margin was taken, columns frequency (Hz), |T| (dB), frequency, phase of T (deg, continuous from 10 kHz) at the
* .ac's 40 points per decade.
* Operating point: the bench runs through benches/from_track.py (railtrim.toml), which first solves this circuit in
* track (hs_trk = 1) and gives this run every node of that state as a .nodeset (design notes, issue 6, session 3).
.include benches/include/hold_static.spice
.save v(outp) v(outn) v(outp_c) v(outn_c) i(vip) i(vin) v(xp) v(xn) v(vicm)
.control
set num_threads=1
* ---- case zero: outp - outn held at 0 V
alterparam hs_vod = 0
alterparam ac_v = 0
alterparam ac_i = 0
reset
op
let od_zero_v = v(outp) - v(outn)
let x_cm_v = (v(xp) + v(xn))/2
let out_cm_v = (v(outp) + v(outn))/2
print od_zero_v x_cm_v out_cm_v
let x_bad = abs(x_cm_v - v(vicm)) gt 0.02
set xbad_zero = "$&x_bad"
alterparam ac_v = 1
reset
ac dec 40 10k 10G
set vplot = $curplot
let tv = -(v(outp_c) - v(outn_c))/(v(outp) - v(outn))
alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 40 10k 10G
set pl_zero = $curplot
* i(vip) flows from the load side (outp) into the driver side: the part of the injected current that the loop returns.
let iback = i(vip) - i(vin)
let ti = iback/(2 - iback)
let tv2 = {$vplot}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_sign = real(t[0])
let lf_gain_db = tmag[0]
print lf_sign lf_gain_db
if $xbad_zero > 0
  echo "dm_loop: case zero: x CM is more than 20 mV from vicm: the .op did not settle, no phase margin"
  let pm_zero = -180
  print pm_zero
else
  if lf_sign > 0
    meas ac ugf WHEN tmag=0 FALL=1
    meas ac phu FIND tph AT=ugf
    let ugf_zero_mhz = ugf/1e6
    let pm_zero = 180 + phu
    print ugf_zero_mhz pm_zero
*   for the datasheet's plot (tools/plots.py): |T| in dB and its phase against frequency
    wrdata dm_loop_t_zero.txt tmag tph
  else
    echo "dm_loop: case zero: the loop gain has the wrong sign at low frequency (positive feedback): no phase margin"
    let pm_zero = -180
    print pm_zero
  end
end
* ---- case pos: outp - outn held at 0.3 V
alterparam hs_vod = 0.3
alterparam ac_v = 0
alterparam ac_i = 0
reset
op
let od_pos_v = v(outp) - v(outn)
let x_cm_v = (v(xp) + v(xn))/2
let out_cm_v = (v(outp) + v(outn))/2
print od_pos_v x_cm_v out_cm_v
let x_bad = abs(x_cm_v - v(vicm)) gt 0.02
set xbad_pos = "$&x_bad"
alterparam ac_v = 1
reset
ac dec 40 10k 10G
set vplot = $curplot
let tv = -(v(outp_c) - v(outn_c))/(v(outp) - v(outn))
alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 40 10k 10G
set pl_pos = $curplot
* i(vip) flows from the load side (outp) into the driver side: the part of the injected current that the loop returns.
let iback = i(vip) - i(vin)
let ti = iback/(2 - iback)
let tv2 = {$vplot}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_sign = real(t[0])
let lf_gain_db = tmag[0]
print lf_sign lf_gain_db
if $xbad_pos > 0
  echo "dm_loop: case pos: x CM is more than 20 mV from vicm: the .op did not settle, no phase margin"
  let pm_pos = -180
  print pm_pos
else
  if lf_sign > 0
    meas ac ugf WHEN tmag=0 FALL=1
    meas ac phu FIND tph AT=ugf
    let ugf_pos_mhz = ugf/1e6
    let pm_pos = 180 + phu
    print ugf_pos_mhz pm_pos
*   for the datasheet's plot (tools/plots.py): |T| in dB and its phase against frequency
    wrdata dm_loop_t_pos.txt tmag tph
  else
    echo "dm_loop: case pos: the loop gain has the wrong sign at low frequency (positive feedback): no phase margin"
    let pm_pos = -180
    print pm_pos
  end
end
* ---- case neg: outp - outn held at -0.3 V
alterparam hs_vod = -0.3
alterparam ac_v = 0
alterparam ac_i = 0
reset
op
let od_neg_v = v(outp) - v(outn)
let x_cm_v = (v(xp) + v(xn))/2
let out_cm_v = (v(outp) + v(outn))/2
print od_neg_v x_cm_v out_cm_v
let x_bad = abs(x_cm_v - v(vicm)) gt 0.02
set xbad_neg = "$&x_bad"
alterparam ac_v = 1
reset
ac dec 40 10k 10G
set vplot = $curplot
let tv = -(v(outp_c) - v(outn_c))/(v(outp) - v(outn))
alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 40 10k 10G
set pl_neg = $curplot
* i(vip) flows from the load side (outp) into the driver side: the part of the injected current that the loop returns.
let iback = i(vip) - i(vin)
let ti = iback/(2 - iback)
let tv2 = {$vplot}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_sign = real(t[0])
let lf_gain_db = tmag[0]
print lf_sign lf_gain_db
if $xbad_neg > 0
  echo "dm_loop: case neg: x CM is more than 20 mV from vicm: the .op did not settle, no phase margin"
  let pm_neg = -180
  print pm_neg
else
  if lf_sign > 0
    meas ac ugf WHEN tmag=0 FALL=1
    meas ac phu FIND tph AT=ugf
    let ugf_neg_mhz = ugf/1e6
    let pm_neg = 180 + phu
    print ugf_neg_mhz pm_neg
*   for the datasheet's plot (tools/plots.py): |T| in dB and its phase against frequency
    wrdata dm_loop_t_neg.txt tmag tph
  else
    echo "dm_loop: case neg: the loop gain has the wrong sign at low frequency (positive feedback): no phase margin"
    let pm_neg = -180
    print pm_neg
  end
end
* ---- the worst case
setplot {$pl_zero}
let pm_a = {$pl_zero}.pm_zero
let pm_b = {$pl_pos}.pm_pos
let pm_c = {$pl_neg}.pm_neg
let pm_deg = pm_a
if pm_b < pm_deg
  let pm_deg = pm_b
end
if pm_c < pm_deg
  let pm_deg = pm_c
end
print pm_deg
.endc
.end
