* The trim pins held static at the bias cell's nominal code (code_nom, as xschem/bias.sch states it), t3 = MSB,
* for the benches that run the core and bias without the clocked top level (ota_ac, cm_loop, headroom, the hold
* configuration). Static CMOS levels: 1 = vdd. A runner that puts another code on the pins (benches/from_track.py
* --code, for the code that the trim procedure picks) replaces the trim_code line below, which must stay one line.
.include benches/include/code_nom.spice
.param trim_code = {code_nom}
Vt0 t0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Vt1 t1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt2 t2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vt3 t3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
