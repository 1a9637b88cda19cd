* How the references and the clock phases reach the macro's pins on a chip (DR18), for every bench of the whole
* macro: benches/include/macro_env.spice (function, cm_track, gain, idd, sfdr) and benches/macro.py (settle, trim).
*
* ref_pin: a reference buffer's output, modelled as its output impedance and the decoupling at the macro's pin:
* 1 kOhm (a low-power buffer's closed-loop output resistance at the sampling edge's frequencies) and 10 pF of
* decoupling (a MIM decap of about 80 um x 80 um beside the macro). The kickback of s_bp's opening and of each
* track's start onto vicm, and of the CMFB's inputs onto vocm, moves the pin as it would on the chip, recovering
* with tau = 10 ns against 490 ns of track.
.subckt ref_pin src pin
Rout src pin 1k
Cdec pin 0 10p
.ends ref_pin

* clk_pins: the three phases through kit clock buffers (sg13g2_buf_2), so that the edges at the macro's pins are a
* chip's: the buffer's own rise and fall into the logic's inputs, and its delay (equal for the three phases). The
* buffers run from their own supply vdd_clk (= vdd), so that the macro's supply current does not count them.
.subckt clk_pins vdd_clk vss trk_src trk_e_src hld_src trk trk_e hld
xbtrk trk trk_src vdd_clk vss sg13g2_buf_2
xbtrke trk_e trk_e_src vdd_clk vss sg13g2_buf_2
xbhld hld hld_src vdd_clk vss sg13g2_buf_2
.ends clk_pins
