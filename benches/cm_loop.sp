* cm_loop: common-mode loop gain and phase margin of the core, loop closed at its control node (row cm_pm; DR1, DR9)
* Middlebrook's double injection between ctl_o (x, the CMFB's output) and ctl_i (y, the split tail's gate):
*   voltage injection  vz (y = x + vz):           Tv = -v(x)/v(y)
*   current injection  iz into x, vz = 0:         i_y = current from the junction into y, Ti = (1 - i_y)/i_y
*   T = (Tv Ti - 1)/(Tv + Ti + 2), the loop gain with the negative-feedback sign convention (T > 0 at DC for a
*   stable CM loop: output CM up -> ctl_o up -> split tail current up -> output CM down).
* Each injection runs on its own copy of the circuit (core + bias + loads) in one .op and one .ac, so both see the
* same operating point. Four cases, each in both copies:
*   t0, tf: track-like load: x held at vicm (+ the DC loop's differential part) by a low impedance, as s_bp does;
*           1 pF + 0.1 pF estimated sampler load per side; outputs at 0 (t0) and at full scale, +-0.15 V per side (tf).
*   h0, hf: hold-like load: Cs = 1 pF from each output to its x (flip-around), C_par = 0.11 pF from x to ground
*           (beta = 0.9), 1 pF per output; x's DC path a 1 GOhm resistor; outputs at 0 (h0) and full scale (hf).
* The outputs' DC level is set by a differential DC loop: xp - xn = LP(outp - outn - vod), 1 GOhm / 1 F, negative
* feedback since outp - outn = -A (xp - xn); open at every AC frequency.
* Figures: pm_deg = worst phase margin of the four cases; ugf_mhz = highest unity-gain frequency; lf_gain_db = lowest
* |T| at 10 Hz; lf_drop_db = worst drop of |T| at 10 Hz from zero to full-scale output (same load).
* The row fails unless T at 10 Hz is real-positive and above 1 in every case: a loop without the negative-feedback
* sign (or gain) has no phase margin, and the bench prints pm_deg = -180 for it, with the case that lacks it.
* Phase: cph(T) (continuous) from 10 Hz, where T is real-positive, so the margin is 180 + cph(T) at the first 0 dB
* crossing and cannot be taken from a wrapped phase.
.param vfs=0.3
vdd vdd 0 {vdd}
vss vss 0 0
vvicm vicm 0 {vicm}
vvocm vocm 0 {vocm}
.include benches/include/trim_nominal.spice

* one track-like case: core + its own bias; the loop is open between x (ctl_o) and y (ctl_i), closed outside
.subckt cmtrack vdd vss vicm vocm t0 t1 t2 t3 x y vod=0
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm x y core
bfb fbi 0 v='v(outp)-v(outn)-vod'
rfb fbi fb 1g
cfb fb 0 1
bxp xp 0 v='v(vicm)+v(fb)/2'
bxn xn 0 v='v(vicm)-v(fb)/2'
cl1 outp 0 1.1p
cl2 outn 0 1.1p
.ends

* one hold-like case: Cs from each output to its x, x's DC through 1 GOhm
.subckt cmhold vdd vss vicm vocm t0 t1 t2 t3 x y vod=0
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm x y core
bfb fbi 0 v='v(outp)-v(outn)-vod'
rfb fbi fb 1g
cfb fb 0 1
bxp xpdc 0 v='v(vicm)+v(fb)/2'
bxn xndc 0 v='v(vicm)-v(fb)/2'
rxp xpdc xp 1g
rxn xndc xn 1g
csp outp xp 1p
csn outn xn 1p
cpp xp 0 0.11p
cpn xn 0 0.11p
cl1 outp 0 1p
cl2 outn 0 1p
.ends

xt0v vdd vss vicm vocm t0 t1 t2 t3 t0vx t0vy cmtrack vod=0
vzt0v t0vy t0vx dc 0 ac 1
izt0v 0 t0vx dc 0 ac 0
xt0i vdd vss vicm vocm t0 t1 t2 t3 t0ix t0iy cmtrack vod=0
vzt0i t0iy t0ix dc 0 ac 0
izt0i 0 t0ix dc 0 ac 1
xtfv vdd vss vicm vocm t0 t1 t2 t3 tfvx tfvy cmtrack vod={vfs}
vztfv tfvy tfvx dc 0 ac 1
iztfv 0 tfvx dc 0 ac 0
xtfi vdd vss vicm vocm t0 t1 t2 t3 tfix tfiy cmtrack vod={vfs}
vztfi tfiy tfix dc 0 ac 0
iztfi 0 tfix dc 0 ac 1
xh0v vdd vss vicm vocm t0 t1 t2 t3 h0vx h0vy cmhold vod=0
vzh0v h0vy h0vx dc 0 ac 1
izh0v 0 h0vx dc 0 ac 0
xh0i vdd vss vicm vocm t0 t1 t2 t3 h0ix h0iy cmhold vod=0
vzh0i h0iy h0ix dc 0 ac 0
izh0i 0 h0ix dc 0 ac 1
xhfv vdd vss vicm vocm t0 t1 t2 t3 hfvx hfvy cmhold vod={vfs}
vzhfv hfvy hfvx dc 0 ac 1
izhfv 0 hfvx dc 0 ac 0
xhfi vdd vss vicm vocm t0 t1 t2 t3 hfix hfiy cmhold vod={vfs}
vzhfi hfiy hfix dc 0 ac 0
izhfi 0 hfix dc 0 ac 1

.control
save t0vx t0vy tfvx tfvy h0vx h0vy hfvx hfvy vzt0i#branch vztfi#branch vzh0i#branch vzhfi#branch
save xtfv.outp xtfv.outn xhfv.outp xhfv.outn
op
let od_tf = v(xtfv.outp) - v(xtfv.outn)
let od_hf = v(xhfv.outp) - v(xhfv.outn)
print od_tf od_hf
ac dec 40 10 1g
let bad = 0
foreach c t0 tf h0 hf
  let tv = -v({$c}vx)/v({$c}vy)
  let iy = -i(vz{$c}i)
  let ti = (1 - iy)/iy
  let t_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tdb_{$c} = db(t_{$c})
  let tph_{$c} = 180/pi*cph(t_{$c})
  let lfre = real(t_{$c}[0])
  if lfre <= 1
    echo "cm_loop: case $c: Re T at 10 Hz is $&lfre, not above 1: the loop lacks the negative-feedback sign or gain"
    let bad = 1
  end
end
if bad = 0
  meas ac ugf_t0 when tdb_t0=0 fall=1
  meas ac ugf_tf when tdb_tf=0 fall=1
  meas ac ugf_h0 when tdb_h0=0 fall=1
  meas ac ugf_hf when tdb_hf=0 fall=1
  meas ac ph_t0 find tph_t0 when tdb_t0=0 fall=1
  meas ac ph_tf find tph_tf when tdb_tf=0 fall=1
  meas ac ph_h0 find tph_h0 when tdb_h0=0 fall=1
  meas ac ph_hf find tph_hf when tdb_hf=0 fall=1
  let pm_t0 = 180 + ph_t0
  let pm_tf = 180 + ph_tf
  let pm_h0 = 180 + ph_h0
  let pm_hf = 180 + ph_hf
  print pm_t0 pm_tf pm_h0 pm_hf
  let lfdb_t0 = tdb_t0[0]
  let lfdb_tf = tdb_tf[0]
  let lfdb_h0 = tdb_h0[0]
  let lfdb_hf = tdb_hf[0]
  print lfdb_t0 lfdb_tf lfdb_h0 lfdb_hf
  compose pms values pm_t0 pm_tf pm_h0 pm_hf
  compose ugfs values ugf_t0 ugf_tf ugf_h0 ugf_hf
  compose lfs values lfdb_t0 lfdb_tf lfdb_h0 lfdb_hf
  compose drops values lfdb_t0-lfdb_tf lfdb_h0-lfdb_hf
  let pm_deg = vecmin(pms)
  let ugf_mhz = vecmax(ugfs)/1e6
  let lf_gain_db = vecmin(lfs)
  let lf_drop_db = vecmax(drops)
  print pm_deg ugf_mhz lf_gain_db lf_drop_db
else
  let pm_deg = -180
  print pm_deg
end
.endc
.end
