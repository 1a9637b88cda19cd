* startup: the bias cell from zero supply (row startup, figure t_us)
* The supply ramps from 0 V to the corner's vdd in 1 us, then in 100 us (uic: every node starts at 0 V). The trim pins
* follow the supply (static CMOS, 1 = vdd).
* Code: the code nearest 2 uA at this corner, picked from the DC operating points of codes 0..15 (at tt: the nominal
* code; at ss_cold and ff_hot the nominal code sits 18% low and 37% high, by the PTAT slope and the resistor corner).
* Reference: the bias current of the conducting operating point at this corner and code (the average of the last
* 1 us of a 4 us transient from .op). It must lie within 10% of 2 uA, else the bench prints no t_us.
* t1_us, t100_us: the LAST time the bias current is outside +-2% of the reference, measured from the supply reaching
* 95% (0 if it is inside from then on); none is printed if the current is still outside at the end of the run.
* t_us = the worse of the two. Also printed: iref_ua, code.
* Current reading: as in benches/bias_code.sp and xschem/bias.sch (RFIX's replica carries v(rtop) - v(rfix)).
.param vsup = {vdd}
.param code = 5
.param tr = 1u
.param v0 = 0
.csparam vfull = {vsup}
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
* DC values for the operating points (source stepping scales them); the PWL for the ramps.
Vdd vdd 0 DC {vsup} PWL(0 {v0} {tr} {vsup})
Vss vss 0 0
Vicm vicm 0 {vicm}
Vt0 t0 0 DC {vsup*b0} PWL(0 {v0*b0} {tr} {vsup*b0})
Vt1 t1 0 DC {vsup*b1} PWL(0 {v0*b1} {tr} {vsup*b1})
Vt2 t2 0 DC {vsup*b2} PWL(0 {v0*b2} {tr} {vsup*b2})
Vt3 t3 0 DC {vsup*b3} PWL(0 {v0*b3} {tr} {vsup*b3})
Xdut vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
* Estimated gate load of the core on each bias line (0.5 pF, more than the core's bias gates).
Cbn vbn 0 0.5p
Cbcn vbcn 0 0.5p
Cbcp vbcp vdd 0.5p
Cbp vbp vdd 0.5p
Cbcm vbcm 0 0.5p
* The current probe: RFIX's replica (keep w, l, b equal to RFIX in xschem/bias.sch).
Bibias ibias_p 0 V = v(xdut.rtop) - v(xdut.rfix)
Xibias ibias_p ibias_m 0 rppd w=2u l=44u b=3 m=1 mm_ok=0
Vibias ibias_m 0 0
.save v(vdd) i(vibias)
.control
set num_threads=1
* Values kept across runs live in the const plot: define them before the first simulation.
let best = 0
let besterr = 1e9
let iref = 0
let iref_ua = 0
let code = 0
let ok = 1
let tramp = vector(2)
let tset = vector(2)
let good = vector(2)
let trj = 0
let tstop = 0
let tmax = 0
* 1. the code nearest 2 uA at this corner (operating points, full supply)
alterparam v0 = $&vfull
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let err = abs(i(vibias) - 2e-6)
  if err < besterr
    let besterr = err
    let best = k
  end
  destroy all
  let k = k + 1
end
* 2. the reference at that code: the conducting operating point, held for 4 us
alterparam code = $&best
reset
tran 20n 4u
meas tran iavg AVG i(vibias) FROM=3u TO=4u
let iref = iavg
let iref_ua = 1e6*iref
let code = best
if abs(iref/2e-6 - 1) > 0.1
  echo startup: reference $&iref_ua uA is more than 10% from 2 uA
  let ok = 0
end
destroy all
* 3. the two ramps, from 0 V with uic
alterparam v0 = 0
let tramp[0] = 1e-6
let tramp[1] = 100e-6
let j = 0
while j < 2
  let trj = tramp[j]
  let tstop = trj + 40e-6
  let tmax = trj/50
  alterparam tr = $&trj
  reset
  tran 10n $&tstop 0 $&tmax uic
  let dev = abs(i(vibias)/iref - 1)
  let n = length(dev)
  let good[j] = 1
  if dev[n-1] > 0.02
    echo startup: ramp of $&trj s: still outside 2% at the end of the run
    let good[j] = 0
  else
    meas tran tlast WHEN dev=0.02 CROSS=LAST
    let tset[j] = 1e6*(tlast - 0.95*trj)
    if tset[j] < 0
      let tset[j] = 0
    end
  end
  destroy all
  let j = j + 1
end
if ok > 0
  print iref_ua code
  if good[0] > 0
    let t1_us = tset[0]
    print t1_us
  end
  if good[1] > 0
    let t100_us = tset[1]
    print t100_us
  end
  if good[0]*good[1] > 0
    let t_us = vecmax(tset)
    print t_us
  end
end
.endc
.end
