* core_gain: open-loop differential DC gain of the core alone, CM loop closed (signoff/core.toml, row dc_gain)
* The same measurement as ota_ac (see its header), on the core of signoff/core.toml, which lists core alone.
* Bias: the core's five bias voltages come from the project's bias cell (schematic), which signoff/core.toml
* includes through [spice] include (build/xschem/bias.spice) at its nominal trim code; chosen over ideal current
* sources into diode replicas so that the core sees the bias that it sees in the macro, corners included.
* x is held at vicm and only the differential DC loop is closed: xp = vicm + (v_ac + v_fb)/2, xn = vicm - (v_ac + v_fb)/2,
* v_fb = a 1 GOhm / 1 F low-pass of (outp - outn); it sets the DC point only (its pole is at 0.16 nHz).
* Load per side: 1 pF plus the sampler's estimated load Cs (1 - beta) = 0.1 pF.
* Figures: dc_gain_db (at 1 Hz), gbw_mhz (0 dB crossing of the differential gain), out_cm_v (output common mode).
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
set num_threads=1
save v(outp) v(outn) v(xp) v(xn)
op
let out_cm_v = (v(outp) + v(outn))/2
print out_cm_v
ac dec 40 1 1g
let adiff = v(outp) - v(outn)
meas ac dc_gain_db find vdb(adiff) at=1
meas ac gbw_hz when vdb(adiff)=0 fall=1
let gbw_mhz = gbw_hz/1e6
print dc_gain_db gbw_mhz
.endc
.end
