* macro_start: the whole railtrim macro from zero supply, clock running (DR1: every start settles at vocm, no latch)
* The supply ramps from 0 V in 1 us with every node at 0 V (uic); the clock and the trim pins scale with the supply,
* as the chip's own logic would. A constant 0.15 V differential input is sampled every period. Printed, from the
* hold of the 12th period (450 ns into it): cm_err_mv = |output CM - vocm| and held_err_mv = |held - 0.15 V|.
.include spice/railtrim.spice
.include benches/include/code_nom.spice
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vocm vocm 0 {vocm}
Vicm vicm 0 {vicm}
Vtrku trk_u 0 PULSE(1 0 500n 1n 1n 499n 1u)
Vtrkeu trk_e_u 0 PULSE(1 0 490n 1n 1n 509n 1u)
Vhldu hld_u 0 PULSE(0 1 510n 1n 1n 479n 1u)
Btrk trk 0 V = v(vdd)*v(trk_u)
Btrke trk_e 0 V = v(vdd)*v(trk_e_u)
Bhld hld 0 V = v(vdd)*v(hld_u)
Bt0 t0 0 V = v(vdd)*{code_nom - 2*floor(code_nom/2)}
Bt1 t1 0 V = v(vdd)*{floor(code_nom/2) - 2*floor(code_nom/4)}
Bt2 t2 0 V = v(vdd)*{floor(code_nom/4) - 2*floor(code_nom/8)}
Bt3 t3 0 V = v(vdd)*{floor(code_nom/8) - 2*floor(code_nom/16)}
Binp inp_s 0 V = {vincm} + 0.075
Binn inn_s 0 V = {vincm} - 0.075
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Xdut vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
Bod outd 0 V = v(outp) - v(outn)
Boc outc 0 V = (v(outp) + v(outn))/2
.save v(outd) v(outc) v(vocm)
.control
set num_threads=1
tran 1n 12u uic
meas tran hd FIND v(outd) AT=11.96u
meas tran hc FIND v(outc) AT=11.96u
let cm_err_mv = 1000*abs(hc - v(vocm)[0])
let held_err_mv = 1000*abs(hd - 0.15)
print cm_err_mv held_err_mv
.endc
.end
