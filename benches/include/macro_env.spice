* The bench's environment of the whole macro (every transient bench of railtrim that uses the top level):
* supply, reference levels, the 1 MS/s clock and the static trim code.
* Clock (architecture.md, Timing): period 1000 ns; trk high 0-500 ns, trk_e high 0-490 ns, hld high 510-990 ns,
* 1 ns edges. Track is high at t = 0, so the operating point is taken in track (x at vicm, outputs reset).
* Figures are read at hld rise + 450 ns = 960 ns of each period.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}
Vicm vicm 0 {vicm}
Vtrk trk 0 PULSE({vdd} 0 500n 1n 1n 499n 1u)
Vtrke trk_e 0 PULSE({vdd} 0 490n 1n 1n 509n 1u)
Vhld hld 0 PULSE(0 {vdd} {510n+hld_shift} 1n 1n 479n 1u)
* hld_shift moves the hold edge (DR11's overlap case: -25n puts hld's rise 5 ns before trk_e falls).
.param hld_shift = 0
* Trim code: bits of 'code' on t3..t0 (t3 = MSB). code_nom is the nominal code that xschem/bias.sch states.
.include benches/include/code_nom.spice
.param code = {code_nom}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
