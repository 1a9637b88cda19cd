# cm_hold_gain, attempt 3: the main tail at L 8 with M13, MA2 and MRT (kept)

Design notes, issue 6, "Held CM under mismatch on the extraction (issue 6, session 3)", S2; "Integration (lead):
benches on the drawn core", I9.

Tried: the main tail M9 at L 8 (16 x 1 um, W kept) with its copies M13, MA2 and MRT, twice the area and a lower
g_ds; kept for the held CM under mismatch.

Figures (the clean-clone .ci/run at commit 1a95918, extracted core, 2026-12-25): 13.8 (tt), 8.7 (ss_cold),
16.7 dB (ff_hot) against 20.

Why not enough: as attempt 2: in hold T = (G_cm - beta g_ds,split) / (beta (g_ds,split + g_ds,M9)); reaching 20 dB
at every corner needs a G_cm that holds at full scale and a cascoded tail, which the headroom window cannot hold.
The review of issue 12 marked the row out of reach.
