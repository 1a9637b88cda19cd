# headroom_margin and headroom_lowv_hot, attempt (a): V_DS of the input at V_DS,sat + 20 mV, the cascode and tail deeper in weak inversion

Design notes, issue 6, "Held output CM and headroom", note 16 (the analysis before it: note 15).

Tried: (i) the input's V_DS at V_DS,sat + 20 mV through the vbcn replica; (ii) the cascode deeper in weak inversion
(M3, M4 at 64 um, 32 fingers; and at L 0.3); (iii) dref placed lower by a narrower M12 (1 um and 0.6 um, L 0.5).

Figures (`signoff sim signoff/railtrim.toml BENCH --corner C --schematic`, 2026-12-25): (i) no 20 mV to give: at
vocm 0.62 V the input already sits at V_DS,sat + 2.8 (tt), -3.6 (ss_cold) and -22.1 mV (ff_hot); (ii) -154.5 mV at
ff_hot (was -154.1), -144.3 mV at L 0.3; (iii) M12 at 1 um: -74.59 (tt), -85.35 (ss_cold), -126.87 mV (ff_hot);
M12 at 0.6 um: -112.91 mV at ff_hot but gain's transient .op failed at ss_cold (the input 46 mV in triode).

Why not enough: the input, the cascode and the tail share one window set by x at vicm and the low output; moving
one device's margin moves another's one for one (0.569 V needed at ff_hot against a 0.43 V output: note 15).
