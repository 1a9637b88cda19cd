* boost_loop: loop gain and phase margin of each gain-boost loop of the OTA, in hold (row boost_pm, DR16)
* Each NMOS cascode (M3, M4 in xschem/ota.sch) has a boost amplifier (M14-M18 on the p side, M19-M23 on the n side):
* it reads the cascode's source (dp / dn) and drives the cascode's gate (gcp / gcn), a local feedback loop:
* gcp up -> dp up (M3 follows as a source follower) -> M15 conducts less -> gcp down.
*
* Where the loop is cut. The loop lies wholly inside the core, so a deck cannot open it on the core as listed.
* benches/boost_loop.py therefore builds the bench's own copy, `core_bcut`, from the netlist that signoff gives (so
* every size and every change to the core is followed). On the schematic it copies the `ota` subcircuit into `ota_bcut`,
* where the one device whose gate is on gcp (the cascode M3) gets its gate on a new net gcp_g (likewise gcn -> gcn_g);
* on the extracted core (flat, one device per finger, nets named x1_gcp) every finger gated by x1_gcp moves to gcp_g,
* and the wiring capacitance of x1_gcp stays on the amplifier's side. The copy's ports add the amplifier's output
* (gcp, gcn) and the cascode gates (gcp_g, gcn_g). The break is the bench's only change.
*
* Load: the hold configuration of benches/include/hold_static.spice (core + bias + the real sampler, s_fl closed,
* 1 pF per output, x's DC path through 1 GOhm, the CM loop closed), its core replaced by core_bcut. The outputs sit at
* 0 and at full scale (+-0.15 V per side, both signs: hs_vod = 0, +0.3, -0.3 V), set by the hold configuration's
* differential DC loop; each case prints the output difference it ran at (od_*).
*
* Middlebrook's double injection, as cm_loop and dm_loop do it, at each loop's own node: x = the amplifier's output
* (gcp), y = the cascode's gate (gcp_g):
*   voltage injection vz (y = x + vz):  Tv = -v(x)/v(y)
*   current injection iz into x:        i_y = current from the junction into y, Ti = (1 - i_y)/i_y
*   T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
* While one loop is measured the other stays closed (its injection sources at 0).
* This deck is one case (the hold configuration's hs_vod); benches/boost_loop.py runs it at hs_vod = 0, +0.3, -0.3 V
* and prints pm_<case>_<loop> for each case and loop, boost_pm_deg = the worst, ugf_mhz = the lowest unity-gain
* frequency, lf_gain_db = the lowest |T| at 100 Hz. Unless T at 100 Hz is real-positive and above 1, the deck prints
* pm_p (or pm_n) = -180 (the loop lacks the negative-feedback sign or gain), and so does boost_pm_deg.
* Phase: cph(T) (continuous) from 100 Hz, where T is real-positive, so the margin is 180 + cph(T) at the first 0 dB
* crossing and cannot be taken from a wrapped phase.
.param acvp = 0 acip = 0 acvn = 0 acin = 0
Vzp gcp_g gcp DC 0 AC {acvp}
Izp 0 gcp DC 0 AC {acip}
Vzn gcn_g gcn DC 0 AC {acvn}
Izn 0 gcn DC 0 AC {acin}
.save v(gcp) v(gcp_g) v(gcn) v(gcn_g) i(vzp) i(vzn) v(outp) v(outn) v(xp) v(xn)
.control
set num_threads=1
op
let od_v = v(outp) - v(outn)
let x_cm_v = (v(xp) + v(xn))/2
let gcp_v = v(gcp)
let gcn_v = v(gcn)
print od_v x_cm_v gcp_v gcn_v
* p loop: voltage injection (ac1), then current injection (ac2)
alterparam acvp = 1
reset
ac dec 40 100 100G
let tv = -v(gcp)/v(gcp_g)
alterparam acvp = 0
alterparam acip = 1
reset
ac dec 40 100 100G
let iy = -i(vzp)
let ti = (1 - iy)/iy
let tvp = ac1.tv
let t = (tvp*ti - 1)/(tvp + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_re_p = real(t[0])
let lf_db_p = tmag[0]
print lf_re_p lf_db_p
if lf_re_p > 1
  meas ac ugf_p WHEN tmag=0 FALL=1
  meas ac ph_p FIND tph AT=ugf_p
  let pm_p = 180 + ph_p
  let ugf_p_mhz = ugf_p/1e6
  print pm_p ugf_p_mhz
else
  echo "boost_loop: p loop: Re T at 100 Hz is $&lf_re_p, not above 1: no negative-feedback sign or gain"
  let pm_p = -180
  print pm_p
end
* n loop: voltage injection (ac3), then current injection (ac4)
alterparam acip = 0
alterparam acvn = 1
reset
ac dec 40 100 100G
let tv = -v(gcn)/v(gcn_g)
alterparam acvn = 0
alterparam acin = 1
reset
ac dec 40 100 100G
let iy = -i(vzn)
let ti = (1 - iy)/iy
let tvn = ac3.tv
let t = (tvn*ti - 1)/(tvn + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let lf_re_n = real(t[0])
let lf_db_n = tmag[0]
print lf_re_n lf_db_n
if lf_re_n > 1
  meas ac ugf_n WHEN tmag=0 FALL=1
  meas ac ph_n FIND tph AT=ugf_n
  let pm_n = 180 + ph_n
  let ugf_n_mhz = ugf_n/1e6
  print pm_n ugf_n_mhz
else
  echo "boost_loop: n loop: Re T at 100 Hz is $&lf_re_n, not above 1: no negative-feedback sign or gain"
  let pm_n = -180
  print pm_n
end
.endc
.end
