* sfdr: spurious-free dynamic range of the railtrim macro (stretch row, typical corner; the core as signoff gives it, its extraction)
* A 0.5 Vpp differential tone at 31/64 MHz (484.375 kHz, coherent: 31 cycles in 64 samples) is sampled at 1 MS/s;
* 64 held values, each 450 ns into its hold, go to an FFT (benches/sfdr.py prints sfdr_db).
* This deck is one quarter of that record, run by benches/sfdr.py: after one period of warm-up it writes 16 held
* values to samples_quarter.txt (the script names the file and sets chunk for each quarter). Quarter 'chunk' (0..3) holds samples 16*chunk .. 16*chunk + 15 of the record, so its
* tone starts 16*chunk periods later in the sine: a phase of 360 * 31/64 * 16 = 2790 degrees per quarter. Each hold
* starts from the reset output (s_rst shorts the outputs in track) and the sampling caps are charged afresh in every
* track, so a held value depends on the input at its own sampling instant, not on where the record started; the
* four quarters run at once (one thread each), which a 64-period run took about 14 minutes to do alone at tt.
* Time step: at most 2 ns (the step control still shortens it at every clock edge); against 0.5 ns sfdr_db moved by
* 0.014 dB (58.286 against 58.272 dB) and the run took 845 s against 1368 s (a scratch copy of the 64-period deck and
* signoff sim sfdr at ss_cold, extracted core, 2026-12-25; design notes, issue 6, integration I7). The row holds tt only.
.include spice/railtrim.spice
.include benches/include/macro_env.spice
.param chunk = 0
Vd vd 0 SIN(0 0.25 484.375k 0 0 {2790*chunk})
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
tran 2n 17u
let held = vector(16)*0
let k = 0
while k < 16
  let at = (k + 1)*1u + 960n
  meas tran hk FIND v(outd) AT=$&at
  let held[k] = hk
  let k = k + 1
end
print held[0] held[15]
* A plot of its own, so that wrdata writes the 16 values with no time scale.
setplot new
let samples = tran1.held
wrdata samples_quarter.txt samples
.endc
.end
