# headroom_margin and headroom_lowv_hot, attempt 3: the boost reference dref from a follower in moderate inversion (kept)

Design notes, issue 6, "Held output CM and headroom", notes 17 and 18.

Tried: M12 at 1 um, L 2 (0.58 uA per square, at M13's 0.29 uA), so that dref no longer rises at ff_hot with the
weak-inversion V_GS that falls fastest with temperature. Kept.

Figures (`signoff sim signoff/railtrim.toml BENCH --corner C --schematic`, 2026-12-25): the OTA's own worst device
-27.2 (M1, tt), -21.4 (M1, ss_cold), -98.0 mV (M3, ff_hot); the row -74.59 (tt), -85.35 (ss_cold), -112.91 mV
(ff_hot) with the CMFB's half-tail the worst at every corner; at 1.08 V, 85 C the PMOS cascode M5 -92.6 to
-115.1 mV. Every other row met (gain, settle, cm_track, dm_pm, boost_pm, function, idd).

Why not enough: what is left needs other topologies, not sizes (note 18): the CMFB half-tails' reference (MEP's
drain on vbl) and PMOS loads at a higher gm/ID before vbcp is re-centred; x held at vicm leaves the window about
130 mV short at ff_hot whatever the split (note 15). The review of issue 12 marked the rows out of reach.
