* bias_code: the bias cell's current at every trim code, and its supply sensitivity at the nominal code
* Design bench (architecture.md, bias; DR6). At the corner's process and temperature:
*   ibias_cN_ua (N = 0..15)  bias current at code N, at the corner's supply
*   ibias_nom_ua             bias current at the nominal code (code_nom), at the corner's supply
*   ibias_1p08_ua, ibias_1p20_ua, ibias_1p32_ua   the same at 1.08, 1.20 and 1.32 V
*   ibias_vdd_var_pct        worst |I(V) / I(1.20 V) - 1| over 1.08, 1.20, 1.32 V, in %
* Every current is the average of the last 1 us of a 4 us transient from the operating point (a failed .op turns
* silently into a transient; a transient shows a bias that does not hold).
*
* Current reading (the same in every bench; xschem/bias.sch states it): the multiplier's current flows through
* RFIX, between the nets rtop and rfix of the bias cell. An identical rppd here (w, l, b as RFIX; mm_ok = 0, its
* nominal draw) carries v(rtop) - v(rfix); its current, i(Vibias), is the bias current. Nets keep their names under
* signoff, devices do not, so no device probe is used.
.include benches/include/code_nom.spice
.param vsup = {vdd}
.param code = {code_nom}
.csparam cnom = {code_nom}
Vdd vdd 0 {vsup}
Vss vss 0 0
Vicm vicm 0 {vicm}
Vt0 t0 0 {vsup*(code - 2*floor(code/2))}
Vt1 t1 0 {vsup*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vsup*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vsup*(floor(code/8) - 2*floor(code/16))}
Xdut vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
* The current probe: RFIX's replica (keep w, l, b equal to RFIX in xschem/bias.sch).
Bibias ibias_p 0 V = v(xdut.rtop) - v(xdut.rfix)
Xibias ibias_p ibias_m 0 rppd w=2u l=44u b=3 m=1 mm_ok=0
Vibias ibias_m 0 0
.save i(vibias)
.control
set num_threads=1
let ic = vector(16)*0
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 20n 4u
  meas tran iavg AVG i(vibias) FROM=3u TO=4u
  let ic[k] = 1e6*iavg
  destroy all
  let k = k + 1
end
* the nominal code at 1.08, 1.20 and 1.32 V
alterparam code = $&cnom
let iv = vector(3)*0
let vs = vector(3)
let vs[0] = 1.08
let vs[1] = 1.20
let vs[2] = 1.32
let j = 0
while j < 3
  let vnow = vs[j]
  alterparam vsup = $&vnow
  reset
  tran 20n 4u
  meas tran iavg AVG i(vibias) FROM=3u TO=4u
  let iv[j] = 1e6*iavg
  destroy all
  let j = j + 1
end
let ibias_c0_ua = ic[0]
let ibias_c1_ua = ic[1]
let ibias_c2_ua = ic[2]
let ibias_c3_ua = ic[3]
let ibias_c4_ua = ic[4]
let ibias_c5_ua = ic[5]
let ibias_c6_ua = ic[6]
let ibias_c7_ua = ic[7]
let ibias_c8_ua = ic[8]
let ibias_c9_ua = ic[9]
let ibias_c10_ua = ic[10]
let ibias_c11_ua = ic[11]
let ibias_c12_ua = ic[12]
let ibias_c13_ua = ic[13]
let ibias_c14_ua = ic[14]
let ibias_c15_ua = ic[15]
let ibias_nom_ua = ic[cnom]
let ibias_1p08_ua = iv[0]
let ibias_1p20_ua = iv[1]
let ibias_1p32_ua = iv[2]
let ibias_vdd_var_pct = 100*vecmax(abs(iv/iv[1] - 1))
print ibias_c0_ua ibias_c1_ua ibias_c2_ua ibias_c3_ua ibias_c4_ua ibias_c5_ua ibias_c6_ua ibias_c7_ua
print ibias_c8_ua ibias_c9_ua ibias_c10_ua ibias_c11_ua ibias_c12_ua ibias_c13_ua ibias_c14_ua ibias_c15_ua
print ibias_nom_ua ibias_1p08_ua ibias_1p20_ua ibias_1p32_ua ibias_vdd_var_pct
.endc
.end
