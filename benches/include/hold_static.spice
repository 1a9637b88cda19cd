* The macro held still in its hold configuration, for small-signal benches (dm_loop, noise):
* core + bias + sampler with the switch phases as static levels (s_fl closed; s_in, s_bp, s_rst open), 1 pF loads.
* x's DC path is a huge noiseless resistor to vicm on each side (1 GOhm: 60 times Cs' impedance at 10 kHz, and far
* above any leakage that could move x; DR7: x sits at vicm as in a real hold, and the bench prints it); noiseless,
* so that .noise does not count a resistor that the macro does not have. In a real hold the charge on Cs fixes x; here only the differential DC loop is closed instead, through a 1 GOhm/1 F low-pass of the
* differential output that moves the resistors' far ends (negative feedback: outp - outn = -A (xp - xn)), so the
* operating point is the balanced one (or the one at outp - outn = hs_vod) and nothing of it reaches the benches'
* frequencies (>= 100 Hz: its pole is at 0.16 nHz).
* The core's outputs (outp_c, outn_c) reach the loads and the sampler through 0 V sources Vip/Vin, where dm_loop
* injects; the differential loop is closed through the flip-around caps. The CM loop is closed (ctl_o = ctl_i).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Vicm vicm 0 {vicm}
.include benches/include/trim_nominal.spice
* Switch levels: hold (hs_trk = 0). hs_trk = 1 gives the track levels (s_in, s_bp, s_rst closed, s_fl open), the state
* that benches/from_track.py solves first, so that a hold bench starts from where the circuit comes from.
.param hs_trk = 0
Vsfl s_fl 0 {vdd*(1-hs_trk)}
Vsflb s_fl_b 0 {vdd*hs_trk}
Vsin s_in 0 {vdd*hs_trk}
Vsinb s_in_b 0 {vdd*(1-hs_trk)}
Vsbp s_bp 0 {vdd*hs_trk}
Vsbpb s_bp_b 0 {vdd*(1-hs_trk)}
Vsrst s_rst 0 {vdd*hs_trk}
Vsrstb s_rst_b 0 {vdd*(1-hs_trk)}
Rinp vicm inp 1k
Rinn vicm inn 1k
Xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
Xcore vdd vss xp xn outp_c outn_c vocm vbn vbcn vbcp vbp vbcm ctl ctl core
Xsamp vdd vss inp inn xp xn outp outn vicm vicm s_in s_in_b s_bp s_bp_b s_fl s_fl_b s_rst s_rst_b sampler
* hs_vod: the differential output the DC loop holds (0 here; boost_loop and dm_loop also run at full scale, +-0.3 V).
.param hs_vod = 0
Bfb fbin 0 V = v(outp) - v(outn) - ({hs_vod})
Rfb fbin fb 1G noisy=0
Cfb fb 0 1
Exrp xrefp vicm fb 0 0.5
Exrn xrefn vicm fb 0 -0.5
Rxp xp xrefp 1G noisy=0
Rxn xn xrefn 1G noisy=0
* The operating point's start (benches/include/op_start.spice): outputs at vocm, x at vicm; 1 TOhm per node.
.include benches/include/op_start.spice
Xstart outp outn xp xn op_start
Clp outp 0 1p
Cln outn 0 1p
.param ac_v = 0 ac_i = 0
Vip outp outp_c DC 0 AC {ac_v}
Vin outn outn_c DC 0 AC {ac_v} 180
Iip 0 outp DC 0 AC {ac_i}
Iin 0 outn DC 0 AC {ac_i} 180
