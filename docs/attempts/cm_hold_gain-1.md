# cm_hold_gain, attempt 1: longer tails

Design notes, issue 6, "Held output CM and headroom", note 13 (second round).

Tried: M9 and its copies at L 8 (M8 and the split tail at L 4); then M8, M10 and M11 at L 8 too, to lower the tails'
g_ds that sets the hold CM loop gain.

Figures (scratch `signoff sim signoff/railtrim.toml cm_loop` and gain runs, schematic, 2026-12-25): 13.6 dB at tt
with M9 and its copies at L 8, but gain_err failed at ff_hot; with M8, M10 and M11 also at L 8: 15.3 (tt), 18.0 dB
(ff_hot), but cm_pm fell to 50.7 and 41.0 deg. Neither kept.

Why not enough: the split tail's g_ds stays in both terms of T = (G_cm - beta g_ds,split) / (beta (g_ds,split +
g_ds,M9)), and its L gates the ctl pole (cm_pm).
