# cm_hold_gain, attempt 2: the main tail referenced through its own x-tracking stack, at the idea's bound

Design notes, issue 6, "Local loops and hold CM loop gain on the extraction (issue 6, session 3)", B3.

Tried: M9's drain held at the tail node's DC level and its current copied into the tail by a controlled source, so
that g_ds,M9 = 0 above 0.2 nHz, which no real tracking stack can beat (scratch cm_loop runs, the same change in every
copy of the core in the deck).

Figures (hold loop gain at 10 kHz, zero / full-scale output; schematic core, 2026-12-25): 21.41 / 18.31 (tt),
19.62 / 14.79 (ss_cold), 23.17 / 21.60 dB (ff_hot); on the extracted core 21.51 / 18.41 (tt) and 23.27 / 21.71 dB
(ff_hot).

Why not enough: even the bound misses 20 dB at full scale at tt and ss_cold, where the CMFB pairs lose 2.8-4.2 dB of
G_cm; the row needs both a G_cm that holds at full scale and a cascoded tail whose headroom is already short (DR14).
