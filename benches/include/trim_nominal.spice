* The trim pins held static at the bias cell's nominal code (code_nom, as xschem/bias.sch states it), t3 = MSB,
* for the benches that run the core and bias without the clocked top level (ota_ac, cm_loop, headroom, the hold
* configuration). Static CMOS levels: 1 = vdd.
.include benches/include/code_nom.spice
Vt0 t0 0 {vdd*(code_nom - 2*floor(code_nom/2))}
Vt1 t1 0 {vdd*(floor(code_nom/2) - 2*floor(code_nom/4))}
Vt2 t2 0 {vdd*(floor(code_nom/4) - 2*floor(code_nom/8))}
Vt3 t3 0 {vdd*(floor(code_nom/8) - 2*floor(code_nom/16))}
