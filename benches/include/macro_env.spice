* The bench's environment of the whole macro (every transient bench of railtrim that uses the top level):
* supply, reference levels, the 1 MS/s clock and the static trim code, each reaching the macro as on a chip (DR18).
* vocm and vicm come from ideal levels (vocm_src, vicm_src) through a reference buffer's output impedance and
* decoupling (ref_pin), the clock phases from ideal sources (trk_src, trk_e_src, hld_src) through kit clock buffers
* (clk_pins); both are in benches/include/chip_pins.spice (DR18). A bench that steps a reference of its own (cm_track's
* vref) can feed it through the same cell: Xref vref_src vref ref_pin.
* Clock (architecture.md, Timing): period 1000 ns; trk high 0-500 ns, trk_e high 0-490 ns, hld high 510-990 ns,
* 1 ns edges at the sources. Track is high at t = 0, so the operating point is taken in track (x at vicm, outputs
* reset). Figures are read at hld rise + 450 ns = 960 ns of each period (the buffers' delay is under 0.1 ns).
Vdd vdd 0 {vdd}
Vss vss 0 0

.include benches/include/chip_pins.spice
Vocm vocm_src 0 {vocm}
Vicm vicm_src 0 {vicm}
Xrefocm vocm_src vocm ref_pin
Xreficm vicm_src vicm ref_pin

Vddclk vdd_clk 0 {vdd}
Vtrk trk_src 0 PULSE({vdd} 0 500n 1n 1n 499n 1u)
Vtrke trk_e_src 0 PULSE({vdd} 0 490n 1n 1n 509n 1u)
Vhld hld_src 0 PULSE(0 {vdd} {510n+hld_shift} 1n 1n {hld_width} 1u)
Xclk vdd_clk vss trk_src trk_e_src hld_src trk trk_e hld clk_pins
* hld_shift moves the hold edge (DR11's overlap case: -25n puts hld's rise 5 ns before trk_e falls); hld_width is
* its high time (479n; function's overlap case stretches it to 519n, so that hld also falls 5 ns after trk rises).
.param hld_shift = 0 hld_width = 479n
* Trim code: bits of 'code' on t3..t0 (t3 = MSB). code_nom is the nominal code that xschem/bias.sch states.
.include benches/include/code_nom.spice
.param code = {code_nom}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
* The operating point (the macro starts in track): the start of benches/include/op_start.spice (outputs at vocm, top
* plates at vicm; 1 TOhm from every node to ground).
.include benches/include/op_start.spice
Xstart outp outn xdut.xmacro.xp xdut.xmacro.xn op_start
