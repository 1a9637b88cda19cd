* boost_loop: loop gain and phase margin of every local loop of the core, in hold (row boost_pm, DR16)
* The core's local loops (each a feedback amplifier inside the core, apart from the CM loop that cm_loop measures):
*   p, n  each NMOS cascode (M3, M4 in xschem/ota.sch) has a boost amplifier (M14-M18, M19-M23): it reads the
*         cascode's source (dp / dn) and drives the cascode's gate (gcp / gcn):
*         gcp up -> dp up (M3 follows as a source follower) -> M15 conducts less -> gcp down.
*   c     the CMFB's control stack (xschem/cmfb.sch): ctl_o drives the control device M8, whose drain current pulls
*         k down through MC8/MC8B, and the follower MSF puts k back on ctl_o (CC from k to ctl_o compensates):
*         ctl_o up -> M8 current up -> k down -> ctl_o down.
*
* Where each loop is cut. The loops lie wholly inside the core, so a deck cannot open them on the core as listed.
* benches/boost_loop.py builds the bench's own copy, `core_bcut`, from the netlist that signoff gives (so every size
* and every change to the core is followed): the core flattened (the schematic's ota and cmfb; the extraction is flat
* already, one device per finger, nets named as x1_gcp), then every MOS gated by the loop's net moves its gate to a new
* net: x1_gcp -> by_p (M3's fingers), x1_gcn -> by_n (M4's), ctl_o -> by_c (M8's); the wiring capacitance of the net
* stays on the driving side. The copy's ports add bx_p by_p bx_n by_n by_c (x = the driving side, y = the gates).
* ctl_o stays the core's port (joined to ctl_i, the CM loop closed), so loop c's x is that net: bx_c is joined to it
* by a 0 V source. The cuts are the bench's only change.
*
* Load: the hold configuration of benches/include/hold_static.spice (core + bias + the real sampler, s_fl closed,
* 1 pF per output, x's DC path through 1 GOhm, the CM loop closed), its core replaced by core_bcut. The outputs sit at
* 0 and at full scale (+-0.15 V per side, both signs: hs_vod = 0, +0.3, -0.3 V), set by the hold configuration's
* differential DC loop; each case prints the output difference it ran at (od_*).
*
* Middlebrook's double injection, as cm_loop and dm_loop do it, at each loop's own node (x driving, y the gates):
*   voltage injection vz (y = x + vz):  Tv = -v(x)/v(y)
*   current injection iz into x:        i_y = current from the junction into y, Ti = (1 - i_y)/i_y
*   T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
* While loop p or n is measured every other loop stays closed (their injection sources at 0). Loop c is an inner
* loop of the CM loop: benches/boost_loop.py runs it in a second copy of the deck whose CM loop is open above 1 Hz
* (ctl_i held at its operating point), so that the stack's own stability is shown; cm_loop measures the CM loop
* with the stack closed inside it. That copy's core carries a dummy of each split-tail device with its gate on ctl_o
* and its drain held at the tail node's DC level, so that ctl_o keeps the split tails' gate load that holding ctl_i
* takes away (at tt, zero output, on the extraction loop c then crosses at 8.3 MHz instead of 19.2).
* This deck is one case (the hold configuration's hs_vod); benches/boost_loop.py runs it at hs_vod = 0, +0.3, -0.3 V
* and prints pm_<case>_<loop> for each case and loop, boost_pm_deg = the worst, ugf_mhz = the lowest unity-gain
* frequency, lf_gain_db = the lowest |T| at 100 Hz. Unless T at 100 Hz is real-positive and above 1, the deck prints
* pm_<loop> = -180 (the loop lacks the negative-feedback sign or gain), and so does boost_pm_deg.
* Margin: the phase distance of T from -1 at its first 0 dB crossing, 180 - |ph| with ph = cph(T) wrapped into
* (-180, 180]. It equals 180 + ph whenever that lies in 0..180; it is a margin only for a loop that is stable when
* closed, and Nyquist's count N = -P says so only with the number P of unstable poles of the circuit with the loop
* cut, which a loop gain alone cannot tell. The cut circuit need not be stable: for loop c on the extracted core
* both the control stack and the CM loop are open, so k and the output CM are both high-impedance nodes, coupled
* through k's wiring (6 fF to vbcn, 2-3 fF to the tail node, vbn and do) and the bias nets; at tt, zero output,
* that circuit oscillates at about 175 kHz (P = 2), T's phase rises by 180 deg through the pair instead of falling,
* and the crossing reads 250 deg, which is -110 deg: a 70 deg margin, the same as at full scale, where the pair
* sits just left of the axis (design notes, issue 6, session 3, B1). So the deck also shows each measured loop stable
* when closed, in the time domain: with every injection at 0, a 100 ns, 10 nA kick into the loop's node x at 2 us;
* the kick's response (v(x) less v(x) of a run without the kick: at ss_cold the CM-open copy's operating point drifts
* by about 1 uV/us in both) must swing 40 dB less from 30 to 40 us than from 2 to 12 us (decay_db_<loop>);
* otherwise benches/boost_loop.py prints -180 for that loop's margin (and for boost_pm_deg).
.param acv_p = 0 aci_p = 0 acv_n = 0 aci_n = 0 acv_c = 0 aci_c = 0 kick_p = 0 kick_n = 0 kick_c = 0
* the kicks of the closed-loop check (0 in the operating point and the ac runs)
Ikp 0 bx_p DC 0 PULSE(0 {kick_p} 2u 10n 10n 100n 1)
Ikn 0 bx_n DC 0 PULSE(0 {kick_n} 2u 10n 10n 100n 1)
Ikc 0 bx_c DC 0 PULSE(0 {kick_c} 2u 10n 10n 100n 1)
Vzp by_p bx_p DC 0 AC {acv_p}
Izp 0 bx_p DC 0 AC {aci_p}
Vzn by_n bx_n DC 0 AC {acv_n}
Izn 0 bx_n DC 0 AC {aci_n}
Vzc by_c bx_c DC 0 AC {acv_c}
Izc 0 bx_c DC 0 AC {aci_c}
Vjc bx_c ctl DC 0
.save v(bx_p) v(by_p) v(bx_n) v(by_n) v(bx_c) v(by_c) i(vzp) i(vzn) i(vzc) v(outp) v(outn) v(xp) v(xn)
.control
set num_threads=1
op
let od_v = v(outp) - v(outn)
let x_cm_v = (v(xp) + v(xn))/2
print od_v x_cm_v
* the loops this run measures (benches/boost_loop.py sets them)
set loops = ( p n c )
* each loop: voltage injection (its plot's name kept in pv), then current injection
foreach l $loops
  alterparam acv_$l = 1
  reset
  ac dec 40 100 100G
  let tv = -v(bx_$l)/v(by_$l)
  set pv = $curplot
  alterparam acv_$l = 0
  alterparam aci_$l = 1
  reset
  ac dec 40 100 100G
  alterparam aci_$l = 0
  let iy = -i(vz$l)
  let ti = (1 - iy)/iy
  let tvx = {$pv}.tv
  let t = (tvx*ti - 1)/(tvx + ti + 2)
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  let lf_re_$l = real(t[0])
  let lf_db_$l = tmag[0]
  print lf_re_$l lf_db_$l
  if real(t[0]) > 1
    meas ac ugf_$l WHEN tmag=0 FALL=1
    meas ac ph_$l FIND tph AT=ugf_$l
    let phw_$l = ph_$l - 360*floor((ph_$l + 180)/360)
    let pm_$l = 180 - abs(phw_$l)
    let ugf_mhz_$l = ugf_$l/1e6
    print pm_$l ugf_mhz_$l
  else
    echo "boost_loop: loop $l: Re T at 100 Hz is not above 1: no negative-feedback sign or gain"
    let pm_$l = -180
    print pm_$l
  end
end
* the closed-loop check: every injection at 0; a run without the kick, then one with a kick into each measured loop's
* node; the kick's own response is their difference (both on one 10 ns grid), so that a slow drift of the operating
* point, which both runs share, does not count
reset
tran 10n 40u 0 20n
linearize
set pk = $curplot
foreach l $loops
  alterparam kick_$l = 10n
end
reset
tran 10n 40u 0 20n
linearize
foreach l $loops
  let kick_resp_$l = v(bx_$l) - {$pk}.v(bx_$l)
  meas tran swing_early_$l PP kick_resp_$l from=2u to=12u
  meas tran swing_late_$l PP kick_resp_$l from=30u to=40u
  let decay_db_$l = db(swing_late_$l/swing_early_$l)
  print decay_db_$l
end
.endc
.end
