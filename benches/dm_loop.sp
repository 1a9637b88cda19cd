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
* each case's margin goes into pms of a plot of its own
setplot new
set resplot = $curplot
let pms = vector(3)
foreach k 0 1 2
  if $k = 0
    set c = zero
    alterparam hs_vod = 0
  end
  if $k = 1
    set c = pos
    alterparam hs_vod = 0.3
  end
  if $k = 2
    set c = neg
    alterparam hs_vod = -0.3
  end
* the figures' names of this case (ngspice reads "$c_v" as a variable named c_v)
  set odname = od_{$c}_v
  set ugfname = ugf_{$c}_mhz
  set pmname = pm_{$c}
  set tfile = dm_loop_t_{$c}.txt
  alterparam ac_v = 0
  alterparam ac_i = 0
  reset
  op
  let $odname = v(outp) - v(outn)
  let x_cm_v = (v(xp) + v(xn))/2
  let out_cm_v = (v(outp) + v(outn))/2
  print $odname x_cm_v out_cm_v
  let x_bad = abs(x_cm_v - v(vicm)) gt 0.02
  set xbad = "$&x_bad"
  alterparam ac_v = 1
  reset
  ac dec 40 10k 10G
  set vplot = $curplot
  let tv = -(v(outp_c) - v(outn_c))/(v(outp) - v(outn))
  alterparam ac_v = 0
  alterparam ac_i = 1
  reset
  ac dec 40 10k 10G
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
  let pm = -180
  if $xbad > 0
    echo "dm_loop: case $c: x CM is more than 20 mV from vicm: the .op did not settle, no phase margin"
  else
    if lf_sign > 0
      meas ac ugf WHEN tmag=0 FALL=1
      meas ac phu FIND tph AT=ugf
      let $ugfname = ugf/1e6
      let pm = 180 + phu
      print $ugfname
*     for the datasheet's plot (tools/plots.py): |T| in dB and its phase against frequency
      wrdata $tfile tmag tph
    else
      echo "dm_loop: case $c: the loop gain has the wrong sign at low frequency (positive feedback): no phase margin"
    end
  end
  let $pmname = pm
  print $pmname
  set acplot = $curplot
  setplot $resplot
  let pms[$k] = {$acplot}.pm
end
* ---- the worst case
setplot $resplot
let pm_deg = vecmin(pms)
print pm_deg
.endc
.end
