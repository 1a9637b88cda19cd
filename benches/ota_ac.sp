* ota_ac: open-loop differential DC gain and GBW of the core, CM loop closed (row dc_gain; DR7)
* x is held at vicm and only the differential DC loop is closed: xp = vicm + (v_ac + v_fb)/2, xn = vicm - (v_ac + v_fb)/2,
* v_fb = a 1 GOhm / 1 F low-pass of (outp - outn). Since outp - outn = -A (xp - xn), feeding +(outp - outn) back to
* xp - xn is negative feedback; it sets the DC point only (its pole is at 0.16 nHz) and is open at every AC frequency.
* Load per side: 1 pF plus the sampler's estimated load Cs (1 - beta) = 0.1 pF (Cs = 1 pF, beta = 0.9).
* Figures: dc_gain_db (at 1 Hz), gbw_mhz (0 dB crossing of the differential gain), x_cm_v (x common mode, must be
* 0.700 V +- 1 mV) and tail_vds_v (V_DS of the OTA's tail, the node xdut.x1.tail; on the flat extraction benches/from_track.py reads it as xdut.x1_tail).
vdd vdd 0 {vdd}
vss vss 0 0
vvicm vicm 0 {vicm}
vvocm vocm 0 {vocm}
.include benches/include/trim_nominal.spice
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
* CM loop closed: ctl_o and ctl_i joined on net ctl
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl ctl core
bfb fbi 0 v='v(outp)-v(outn)'
rfb fbi fb 1g
cfb fb 0 1
vac ac 0 dc 0 ac 1
bxp xp 0 v='v(vicm)+(v(ac)+v(fb))/2'
bxn xn 0 v='v(vicm)-(v(ac)+v(fb))/2'
cl1 outp 0 1.1p
cl2 outn 0 1.1p
.control
save v(outp) v(outn) v(xp) v(xn) v(xdut.x1.tail)
op
let x_cm_v = (v(xp) + v(xn))/2
let tail_vds_v = v(xdut.x1.tail)
let out_cm_v = (v(outp) + v(outn))/2
print x_cm_v tail_vds_v out_cm_v
ac dec 40 1 1g
let adiff = v(outp) - v(outn)
meas ac dc_gain_db find vdb(adiff) at=1
meas ac gbw_hz when vdb(adiff)=0 fall=1
let gbw_mhz = gbw_hz/1e6
print dc_gain_db gbw_mhz
.endc
.end
