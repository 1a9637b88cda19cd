* gain: held-output gain error of the whole railtrim macro, before trim (nominal code)
* Row gain_err (and gain_err_mc with mismatch): |least-squares slope of held output vs input - 1| over 5 levels of the
* 0.6 Vpp differential full scale, each read 450 ns into its hold.
* Time step: at most 2 ns (the step control still shortens it at every clock edge); against 0.5 ns the figure moved by
* 3e-5 % (0.051020 against 0.051053 %) and the run took 74 s against 114 s (scratch copies of this deck, ss_cold,
* extracted core, 2026-12-25; design notes, issue 6, integration I7).
.include spice/railtrim.spice
.include benches/include/macro_env.spice
Vd vd 0 PWL(0 -0.3 995n -0.3 996n -0.15 1995n -0.15 1996n 0 2995n 0 2996n 0.15 3995n 0.15 3996n 0.3)
Binp inp_s 0 V = {vincm} + 0.5*v(vd)
Binn inn_s 0 V = {vincm} - 0.5*v(vd)
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Xdut vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
* The differential output, for the measures.
Bod outd 0 V = v(outp) - v(outn)
.save v(outp) v(outn) v(outd)
.control
set num_threads=1
tran 2n 5u
meas tran ho0 FIND v(outd) AT=960n
meas tran ho1 FIND v(outd) AT=1960n
meas tran ho2 FIND v(outd) AT=2960n
meas tran ho3 FIND v(outd) AT=3960n
meas tran ho4 FIND v(outd) AT=4960n
let x = vector(5)*0
let x[0] = -0.3
let x[1] = -0.15
let x[2] = 0
let x[3] = 0.15
let x[4] = 0.3
let y = vector(5)*0
let y[0] = ho0
let y[1] = ho1
let y[2] = ho2
let y[3] = ho3
let y[4] = ho4
let slope = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let offset_mv = 1000*(mean(y) - slope*mean(x))
let err_pct = 100*abs(slope - 1)
print slope offset_mv err_pct
.endc
.end
