* cm_loop: common-mode loop gain and phase margin of the core, loop closed at its control node (row cm_pm; project row
* cm_hold_gain; DR1, DR9, DR13, DR17, DR20, DR22)
* Middlebrook's double injection between ctl_o (x, the CMFB's output) and ctl_i (y, the split tail's gate):
*   voltage injection  vz (y = x + vz):           Tv = -v(x)/v(y)
*   current injection  iz into x, vz = 0:         i_y = current from the junction into y, Ti = (1 - i_y)/i_y
*   T = (Tv Ti - 1)/(Tv + Ti + 2), the loop gain with the negative-feedback sign convention (T > 0 at DC for a
*   stable CM loop: output CM up -> ctl_o up -> split tail current up -> output CM down).
* Both injections run on one copy of the circuit, one .ac after the other (the AC magnitudes of vz and iz swapped
* between them); each .ac starts from the case's .op, and an .op after each .ac must land on the same point (outputs
* within 0.1 mV), so both see the same operating point. One copy, not one per injection (design notes, issue 6, cm
* part 2). The three cases run one after another, one .op each.
* Operating point: the bench runs through benches/from_track.py (railtrim.toml), which first solves this circuit in
* track (trk = 1: x held at vicm by s_bp, outputs shorted by s_rst) and gives this run every node of that state as
* a .nodeset, so that each case's Newton iteration starts where the circuit comes from and converges on the case's
* own point (an .op in ngspice always starts anew: an earlier .op gives the next no start; on the extracted core at
* ss_cold gmin and source stepping failed on the hold cases and the transient op that ngspice fell back to left x's
* CM at 0.618 V; design notes, issue 6, session 3). A case whose .op did not settle the DC loop
* (|fb - (od - vod)| > 1 mV) or left x's CM more than 20 mV from vicm fails the row.
* Every copy is the real neighbourhood of the core (DR17): the bias cell, the core, the real sampler cell with its
* switch gates held static at vdd/0, 1 pF per output. Nothing drives x but the sampler and the loop's own DC path.
*   t0  track: s_in, s_bp, s_rst closed, s_fl open. s_bp holds x at vicm, s_rst shorts outp to outn, so the
*       track case exists at zero differential only; the inputs sit at the input CM (vincm) through 1 kOhm.
*   h0, hf  hold: s_fl closed, s_in, s_bp, s_rst open: the flip-around caps close the differential loop and x
*       floats on Cs. x's DC path is the loop's own (as benches/include/hold_static.spice): 1 GOhm from each x to
*       vicm -/+ fb/2, fb a 1 GOhm / 1 F low-pass of (outp - outn - vod); it sets the output difference (0 for h0,
*       vfs for hf) and leaves x floating above its pole (about 145 Hz with Cs + C_par).
* Each case prints the output difference it really ran at (od_t0, od_h0, od_hf).
* Trim pins: the nominal code (benches/include/trim_nominal.spice; bench cm_loop). Bench cm_loop_trim runs this deck
* at the code that the trim procedure picks at the corner's process instead (benches/cm_p2.py --trimmed).
* Figures:
*   pm_deg          least phase margin of the three cases (row cm_pm). Track: at the first 0 dB crossing. Hold: at
*                   the first 0 dB crossing above 10 kHz, i.e. above the pole of x's 1 GOhm DC path, where x
*                   follows the output as in the real hold (DR13).
*   hold_gain_db    least |T| of the hold cases at 10 kHz (project row cm_hold_gain >= 20 dB).
*   ugf_mhz         highest unity-gain frequency f_u,CM.
*   p2_ratio        least (f_135 / f_u,CM) over the cases, f_135 the frequency (above 10 Hz in track, above 10 kHz in
*                   hold) where the loop's phase has fallen 135 deg, 45 deg beyond its dominant pole: the loop's least
*                   internal pole when the others lie well above it, and below that pole otherwise (a bound on the
*                   safe side). p2_mhz_<case> prints it per case. DR22 asks >= 2.2 (aim 4). The pole itself (row
*                   cm_p2_ratio, DR30) is fitted from the T that this deck writes (cm_loop_t_<case>.txt) by
*                   benches/cm_p2.py, which runs this deck as railtrim.toml's cm_loop bench: p2_ratio_fit.
*   g_cm0_us, g_cmf_us   G_cm = dI_split/dV_ocm (DR20) at zero and full-scale output: two more copies with the
*                   outputs forced to vocm -/+ vod/2 by sources that carry an AC common-mode step, ctl_o joined to
*                   ctl_i, x held at vicm; the change of the current that the forcing sources deliver is the split
*                   tail's (the loads and the main tail do not move), read at 10 Hz.
*   lf_drop_db      drop of |T| at 10 kHz from zero to full-scale output in hold (the CMFB pairs' linearity, DR2).
* Written for the datasheet's plot only (tools/plots.py; no figure reads it): cm_loop_t_<case>.txt, per case whose
* margin was taken, columns frequency (Hz), |T| (dB), frequency, phase of T (deg, continuous from 10 Hz) at the
* .ac's 40 points per decade; wr_singlescale is not set, so ngspice repeats the frequency column.
* The row fails unless T at 10 Hz is real-positive and above 1 in every case, and the hold cases' T at 10 kHz too:
* a loop without the negative-feedback sign (or gain) has no phase margin, and the bench prints pm_deg = -180 for
* it, with the case that lacks it. Phase: cph(T) (continuous) from 10 Hz, where T is real-positive, so the margin is
* 180 + cph(T) at the crossing and cannot be taken from a wrapped phase.
.param vfs=0.3 trk=1 vod=0
vdd vdd 0 {vdd}
vss vss 0 0
vvicm vicm 0 {vicm}
vvocm vocm 0 {vocm}
vvin vinc 0 {vincm}
* static switch levels of the case: track (trk = 1) closes s_in, s_bp, s_rst; hold (trk = 0) closes s_fl
vsin s_in 0 {vdd*trk}
vsinb s_in_b 0 {vdd*(1-trk)}
vsbp s_bp 0 {vdd*trk}
vsbpb s_bp_b 0 {vdd*(1-trk)}
vsrst s_rst 0 {vdd*trk}
vsrstb s_rst_b 0 {vdd*(1-trk)}
vsfl s_fl 0 {vdd*(1-trk)}
vsflb s_fl_b 0 {vdd*trk}
* the output difference that the hold case's DC loop sets (vod: 0, or vfs = 0.3 V in the full-scale case)
vvod vodn 0 dc {vod}
.include benches/include/trim_nominal.spice

* one copy of the case: the loop is open between x (ctl_o) and y (ctl_i), closed outside. In hold x's DC path is
* the loop's own (1 GOhm from each x to vicm -/+ fb/2); in track s_bp holds x at vicm and this path is negligible.
.subckt cmcase vdd vss vicm vocm vinc s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b t0 t1 t2 t3 x y vodn
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm x y core
xsamp vdd vss inp inn xp xn outp outn vicm vicm s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b sampler
rinp vinc inp 1k
rinn vinc inn 1k
cl1 outp 0 1p
cl2 outn 0 1p
bfb fbi 0 v='v(outp)-v(outn)-v(vodn)'
rfb fbi fb 1g
cfb fb 0 1
exrp xrefp vicm fb 0 0.5
exrn xrefn vicm fb 0 -0.5
rxp xp xrefp 1g
rxn xn xrefn 1g
.ends

* G_cm copy: outputs forced by the sources below (their CM carries the AC step), CM loop joined, x at vicm
.subckt cmgm vdd vss vicm vocm t0 t1 t2 t3 outp outn
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss vicm vicm outp outn vocm vbn vbcn vbcp vbp vbcm ctl ctl core
.ends

xcv vdd vss vicm vocm vinc s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b t0 t1 t2 t3 cvx cvy vodn cmcase
* the injections: the first .ac drives vz (iz at 0), the second iz (vz at 0); vz is also iz's current probe
vz cvy cvx dc 0 ac 1
iz 0 cvx dc 0 ac 0
xg vdd vss vicm vocm t0 t1 t2 t3 gp gn cmgm
vgp gp vocm dc {vod/2} ac 1
vgn gn vocm dc {-vod/2} ac 1
* the operating point's start (benches/include/op_start.spice: outputs at vocm -/+ vod/2, x at vicm, 1 TOhm per node;
* with rshunt x's CM sits 3.1 mV under vicm at ss_cold, design notes, issue 6, session 3, S2), under the track state's
* nodes that benches/from_track.py adds
.include benches/include/op_start.spice
Xstart xcv.outp xcv.outn xcv.xp xcv.xn op_start od={vod}

.control
set num_threads=1
set bad = 0
foreach k 0 1 2
  if $k = 0
    set c = t0
    set tfile = cm_loop_t_t0.txt
    alterparam trk = 1
    alterparam vod = 0
    set lo = 10
  end
  if $k = 1
    set c = h0
    set tfile = cm_loop_t_h0.txt
    alterparam trk = 0
    alterparam vod = 0
    set lo = 10k
  end
  if $k = 2
    set c = hf
    set tfile = cm_loop_t_hf.txt
    alterparam trk = 0
    alterparam vod = {vfs}
    set lo = 10k
  end
  reset
  save cvx cvy vz#branch vgp#branch vgn#branch xcv.outp xcv.outn xcv.fb xcv.xp xcv.xn vicm
  op
  let od = v(xcv.outp) - v(xcv.outn)
  let dcerr = abs(v(xcv.fb) - (od - @vvod[dc]))
  let xcm = (v(xcv.xp) + v(xcv.xn))/2
  set od_$c = "$&od"
  echo "cm_loop: case $c runs at output difference od_$c = $&od V, x CM $&xcm V"
  if dcerr > 1e-3
    echo "cm_loop: case $c: the .op did not settle the DC loop (fb off by $&dcerr V)"
    set bad = 1
  end
  if abs(xcm - v(vicm)) > 0.02
    echo "cm_loop: case $c: x CM is $&xcm V, not vicm: the .op did not settle"
    set bad = 1
  end
  let op0 = v(xcv.outp)
  let on0 = v(xcv.outn)
  set op0 = "$&op0"
  set on0 = "$&on0"
* voltage injection
  ac dec 40 10 1g
  let gcm_us = -1e6*real(i(vgp)[0] + i(vgn)[0])
  set gcm_$c = "$&gcm_us"
  let tvv = -v(cvx)/v(cvy)
  set acv = $curplot
  op
  let dop = abs(v(xcv.outp) - $op0) + abs(v(xcv.outn) - $on0)
  if dop > 1e-4
    echo "cm_loop: case $c: the voltage injection's .ac ran at another operating point (outputs moved $&dop V)"
    set bad = 1
  end
* current injection, from the same operating point
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 40 10 1g
  let tv = {$acv}.tvv
  let iy = -i(vz)
  set aci = $curplot
  op
  let dop = abs(v(xcv.outp) - $op0) + abs(v(xcv.outn) - $on0)
  if dop > 1e-4
    echo "cm_loop: case $c: the current injection's .ac ran at another operating point (outputs moved $&dop V)"
    set bad = 1
  end
  setplot $aci
  let ti = (1 - iy)/iy
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ret = real(t)
  let lfre = ret[0]
  if lfre <= 1
    echo "cm_loop: case $c: Re T at 10 Hz is $&lfre, not above 1: the loop lacks the negative-feedback sign or gain"
    set bad = 1
  end
  meas ac re10k find ret at=10k
  meas ac gdb10k find tdb at=10k
  set gdb10k_$c = "$&gdb10k"
  if $k > 0
    if re10k <= 1
      echo "cm_loop: case $c: Re T at 10 kHz is $&re10k, not above 1 (x floating on Cs)"
      set bad = 1
    end
  end
  if $bad = 0
    meas ac ugf when tdb=0 fall=1 from=$lo
    meas ac ph find tph at=ugf
    meas ac p2 when tph=-135 fall=1 from=$lo
    let pm = 180 + ph
    let p2r = p2/ugf
    set pm_$c = "$&pm"
    set ugf_$c = "$&ugf"
    set p2r_$c = "$&p2r"
    let p2_mhz = p2/1e6
    echo "cm_loop: case $c: pm $&pm deg at $&ugf Hz, f_135 $&p2_mhz MHz, |T| at 10 kHz $&gdb10k dB"
*   for the datasheet's plot (tools/plots.py): |T| in dB and its phase against frequency, this case only
    wrdata $tfile tdb tph
  end
end
let od_t0 = $od_t0
let od_h0 = $od_h0
let od_hf = $od_hf
print od_t0 od_h0 od_hf
* G_cm at zero output (the t0 pass) and at full scale (the hf pass)
let g_cm0_us = $gcm_t0
let g_cmf_us = $gcm_hf
print g_cm0_us g_cmf_us
if $bad = 0
  let pm_t0 = $pm_t0
  let pm_h0 = $pm_h0
  let pm_hf = $pm_hf
  let gdb10k_h0 = $gdb10k_h0
  let gdb10k_hf = $gdb10k_hf
  let lfdb_t0 = 0
  compose pms values $pm_t0 $pm_h0 $pm_hf
  compose ugfs values $ugf_t0 $ugf_h0 $ugf_hf
  compose p2rs values $p2r_t0 $p2r_h0 $p2r_hf
  compose hgs values $gdb10k_h0 $gdb10k_hf
  let pm_deg = vecmin(pms)
  let ugf_mhz = vecmax(ugfs)/1e6
  let p2_ratio = vecmin(p2rs)
  let hold_gain_db = vecmin(hgs)
  let lf_drop_db = gdb10k_h0 - gdb10k_hf
  print pm_t0 pm_h0 pm_hf gdb10k_h0 gdb10k_hf
  print pm_deg ugf_mhz p2_ratio hold_gain_db lf_drop_db
else
  let pm_deg = -180
  let hold_gain_db = -100
  print pm_deg hold_gain_db
end
.endc
.end
