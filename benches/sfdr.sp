* sfdr: spurious-free dynamic range of the railtrim macro (stretch row, typical corner; the core as signoff gives it, its extraction)
* A 0.5 Vpp differential tone at 31/64 MHz (484.375 kHz, coherent: 31 cycles in 64 samples) is sampled at 1 MS/s;
* after one period of warm-up, 64 held values (450 ns into each hold) are written to samples.txt in the run's folder,
* and benches/sfdr_post.py takes their FFT and prints sfdr_db.
* Time step: at most 2 ns (the step control still shortens it at every clock edge); against 0.5 ns sfdr_db moved by
* 0.014 dB (58.286 against 58.272 dB) and the run took 845 s against 1368 s (a scratch copy of this deck and signoff sim
* sfdr at ss_cold, extracted core, 2026-12-25; design notes, issue 6, integration I7). The row holds tt only.
.include spice/railtrim.spice
.include benches/include/macro_env.spice
Vd vd 0 SIN(0 0.25 484.375k 0 0 0)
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
tran 2n 65u
let held = vector(64)*0
let k = 0
while k < 64
  let at = (k + 1)*1u + 960n
  meas tran hk FIND v(outd) AT=$&at
  let held[k] = hk
  let k = k + 1
end
print held[0] held[63]
* A plot of its own, so that wrdata writes the 64 values with no time scale.
setplot new
let samples = tran1.held
wrdata samples.txt samples
.endc
.end
