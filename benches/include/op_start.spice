* The start of the macro's operating point, one file for every bench that solves one (benches/include/macro_env.spice,
* benches/macro.py, benches/include/hold_static.spice, benches/cm_loop.sp).
* - rshunt: 1 TOhm from every node to ground (1 pA per volt). In a transient it moves a floating top plate by well
*   under 1 uV in a hold. Beside a hold bench's 1 GOhm DC path it moved x's CM by 3.1 mV at ss_cold on the extracted
*   core (0.6968 V against 0.6999 V without it; design notes, issue 6, session 3, S2). The whole macro's .op on the
*   extracted core failed at ss without it (design notes, issue 6, I4).
* - op_start: a start for Newton's iteration (.nodeset, released once the iteration has converged with it, so it moves
*   no solution): the outputs at vocm -/+ od/2 and the sampler's top plates at vicm, the state that track leaves. A
*   bench connects it to its own nets: Xstart outp outn xp xn op_start (od=...).
*   The hold benches (cm_loop, dm_loop) start from more than this: benches/from_track.py gives them every node of the
*   track state (design notes, issue 6, session 3).
.options rshunt=1e12
.subckt op_start outp outn xp xn od=0
.nodeset v(outp)={vocm+od/2} v(outn)={vocm-od/2} v(xp)={vicm} v(xn)={vicm}
.ends op_start
