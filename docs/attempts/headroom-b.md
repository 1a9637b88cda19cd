# headroom_margin and headroom_lowv_hot, attempt (b): the window placed so that the tail saturates at ss_cold

Design notes, issue 6, "Held output CM and headroom", note 8 (with notes 2 and 3).

Tried: the input pair sized so that the tail node sits at 0.139 V at ss_cold (the tail saturated there), the rest of
the stack fitted above it.

Figures (`signoff sim signoff/railtrim.toml headroom --corner C --schematic`, 2026-12-25): headroom -74.6 (tt),
-85.3 (ss_cold), -154.1 mV (ff_hot); at 1.08 V, 85 C -132.4 (tt), -157.2 (ss), -138.3 mV (ff). Gain error, settle,
function and cm_track still held at every corner and at 1.08 V, 85 C.

Why not enough: with the tail saturated, the NMOS cascode is short at a 0.43 V output at every corner and the
CMFB's strong-inversion half-tails are short at a 0.43 V output: the window moved the shortfall, it did not close it.
