* tg_ron: on-resistance of the sampler's transmission gates over their signal ranges (DR4, DR5)
* All four switch pairs are turned on together (a measurement state, not a clock phase). One common level
* lev is swept; small offsets of dv set the test currents, and the inner left-plate nets are probed:
*   s_in (side p):  inp = lev + dv -> lpp -> s_fl -> outp = lev; R_in = (v(inp) - v(lpp)) / I(inp)
*   s_fl (side p):  the same current;                     R_fl = (v(lpp) - v(outp)) / I(inp)
*   s_rst:          outn = inn = lev - dv (no current through side n); R_rst = (v(outp) - v(outn)) / I(outn)
*   s_bp (side p):  xp = vicm + dv;                       R_bp = (v(xp) - v(vicm)) / I(xp)
* Cs comes from an .ac run in the track state (I(xp) = j w Cs v(lpp)), and the s_fl pole from an .ac run in the
* hold state on side n at the level of the largest R_fl: outn -> s_fl -> lpn -> Cs -> xn, with xn loaded by an
* estimate of the OTA's input capacitance (cx_ota) and held at DC by 1 GOhm to vicm.
.param dv = 1m
.param cx_ota = 25f
* cx_ota: estimate until the core is sized: input pair C_gs + C_gd per side (gm/ID 16-18 at 0.13-0.2 um)

xdut vdd 0 inp inn xp xn outp outn vicm vicm s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b sampler

vvdd vdd 0 {vdd}
vvicm vicm 0 {vicm}
vlev lev 0 0.6
* switch gates: all on
vgin s_in 0 {vdd}
vginb s_in_b 0 0
vgbp s_bp 0 {vdd}
vgbpb s_bp_b 0 0
vgfl s_fl 0 {vdd}
vgflb s_fl_b 0 0
vgrst s_rst 0 {vdd}
vgrstb s_rst_b 0 0
* side p: inp = lev + dv (through ammeter viinp), outp = lev
einp inp_d 0 lev 0 1
viinp inp inp_d dc {dv} ac 0
eoutp outp_d 0 lev 0 1
vioutp outp_d outp dc 0
* side n: outn = inn = lev - dv; outn carries the s_rst current (ammeter vioutn), AC drive for the pole run
eoutn outn_d 0 lev 0 1
vioutn outn outn_d dc {-dv} ac 0
einn inn_d 0 lev 0 1
viinn inn inn_d dc {-dv}
* top plates: xp = vicm + dv through ammeter vixp; xn loaded by the OTA estimate, DC-held by 1 GOhm
vixp xpd xp dc 0
exp xpd0 0 vicm 0 1
vxpoff xpd xpd0 dc {dv}
cxn xn 0 {cx_ota}
rxn xn vicm 1g
.save v(vdd) v(lev) v(inp) v(outp) v(outn) v(xp) v(vicm) v(xdut.lpp) v(xdut.lpn)
.save i(viinp) i(vioutn) i(vixp)

.control
set num_threads=1
* ---- R_on sweeps, all switches on ----
dc vlev 0.40 0.80 0.005
let ii = -i(viinp)
let rin = (v(inp) - v(xdut.lpp)) / ii
let rfl = (v(xdut.lpp) - v(outp)) / ii
let rrst = (v(outp) - v(outn)) / i(vioutn)
let rbp = (v(xp) - v(vicm)) / i(vixp)
let lv = v(lev)
let vvddv = mean(v(vdd))
let m_full = (lv ge 0.4299) * (lv le 0.7701)
let m_sfdr = (lv ge 0.4749) * (lv le 0.7251)
let big = 1e12
let in_max = vecmax(rin * m_full)
let in_max_sfdr = vecmax(rin * m_sfdr)
let in_min_sfdr = vecmin(rin * m_sfdr + big * (1 - m_sfdr))
let fl_max = vecmax(rfl * m_full)
let rst_max = vecmax(rrst * m_full)
let bp_ron = mean(rbp)
* level of the largest R_fl (for the pole run)
let m_flmax = (rfl * m_full) ge fl_max
let lev_flmax = mean(lv * m_flmax) / mean(m_flmax)
set vddval = "$&vvddv"
set levfl = "$&lev_flmax"
* ---- Cs at this corner: track state (s_in, s_bp on; s_fl, s_rst off), AC on inp ----
alter vgfl dc = 0
alter vgflb dc = $vddval
alter vgrst dc = 0
alter vgrstb dc = $vddval
alter viinp ac = 1
ac lin 1 1meg 1meg
let cs = abs(imag(i(vixp) / v(xdut.lpp))) / (2 * pi * 1e6)
* ---- s_fl pole: hold state (s_fl on; s_in, s_bp, s_rst off) at the level of the largest R_fl ----
alter viinp ac = 0
alter vioutn ac = 1
alter vgin dc = 0
alter vginb dc = $vddval
alter vgbp dc = 0
alter vgbpb dc = $vddval
alter vgfl dc = $vddval
alter vgflb dc = 0
alter vlev dc = $levfl
ac dec 50 1meg 100g
let fl_pole_hz = -1
meas ac fl_pole_hz when vdb(xdut.lpn)=-3.0103 fall=1
if fl_pole_hz > 0
  let in_tau_ns = (1e3 + dc1.in_max) * ac1.cs * 1e9
  let trk_tau_ns = (1e3 + dc1.in_max + dc1.bp_ron) * ac1.cs * 1e9
  let in_ron_var_ohm = dc1.in_max_sfdr - dc1.in_min_sfdr
  let in_ron_kohm_max = dc1.in_max / 1e3
  let bp_ron_kohm = dc1.bp_ron / 1e3
  let fl_ron_kohm_max = dc1.fl_max / 1e3
  let fl_pole_mhz = fl_pole_hz / 1e6
  let fl_ceff_ff = 1e15 / (2 * pi * fl_pole_hz * dc1.fl_max)
  let rst_ron_kohm_max = dc1.rst_max / 1e3
  let cs_pf = ac1.cs * 1e12
  print in_tau_ns in_ron_var_ohm in_ron_kohm_max bp_ron_kohm fl_ron_kohm_max fl_pole_mhz fl_ceff_ff rst_ron_kohm_max cs_pf trk_tau_ns
else
  echo "tg_ron: the s_fl pole measure failed; no figures printed"
end
.endc
.end
