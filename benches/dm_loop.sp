* dm_loop: differential loop of the railtrim macro in hold (flip-around feedback), loop closed
* Row dm_pm: phase margin of the differential loop, by Middlebrook's double injection at the core's outputs
* (voltage in series, then current into the load side); T = (Tv Ti - 1)/(Tv + Ti + 2). Unless T has the
* negative-feedback sign (real part > 0) at its lowest frequency, the loop has no phase margin: pm_deg = -180.
.include benches/include/hold_static.spice
.save v(outp) v(outn) v(outp_c) v(outn_c) i(vip) i(vin) v(xp) v(xn)
.control
set num_threads=1
op
let x_cm_v = (v(xp) + v(xn))/2
let out_cm_v = (v(outp) + v(outn))/2
print x_cm_v out_cm_v
alterparam ac_v = 1
reset
ac dec 40 10k 10G
let tv = -(v(outp_c) - v(outn_c))/(v(outp) - v(outn))
alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 40 10k 10G
* i(vip) flows from the load side (outp) into the driver side: the part of the injected current that the loop returns.
let iback = i(vip) - i(vin)
let ti = iback/(2 - iback)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_sign = real(t[0])
let lf_gain_db = tmag[0]
meas ac ugf WHEN tmag=0 FALL=1
meas ac phu FIND tph AT=ugf
let ugf_mhz = ugf/1e6
let pm_raw = 180 + phu
print lf_sign lf_gain_db ugf_mhz pm_raw
if lf_sign > 0
  let pm_deg = pm_raw
  print pm_deg
else
  echo "dm_loop: the loop gain has the wrong sign at low frequency (positive feedback): no phase margin"
  let pm_deg = -180
  print pm_deg
end
.endc
.end
