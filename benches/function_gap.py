#!/usr/bin/env python3
"""Post script of the function bench: the least non-overlap gap at the TG gates (row phase_gap, DR15).

benches/function.sp writes the gate waveforms of each run (gates.txt: the standard clock; gates_overlap.txt: hld rising
5 ns before trk_e falls) into the run's folder: time, vdd, then s_bp, s_bp_b, s_in, s_in_b, s_fl, s_fl_b.

A switch is ON while either of its gates is past ON_FRACTION of the supply from its off rail (the NMOS gate s_X above
0.1 vdd, the PMOS gate s_X_b below 0.9 vdd); crossings are interpolated linearly between the simulator's points.
For every pair of switches that must not be on together (s_in, which is also s_rst's net, and s_bp, each against s_fl),
each time the second starts an ON interval, the gap is that start minus the end of the first's last ON interval
before it (negative when the first is still ON: an overlap). Both directions, every period, both runs.
Prints gap_nominal_ns, gap_overlap_ns and gap_ns (the least); exits non-zero, printing no figure, if a file is missing,
malformed, or holds fewer handovers than the run has periods.
"""
import os
import sys
from pathlib import Path

import numpy as np

ON_FRACTION = 0.1
PAIRS = [("s_in", "s_fl"), ("s_bp", "s_fl"), ("s_fl", "s_in"), ("s_fl", "s_bp")]
MIN_HANDOVERS = 7 * len(PAIRS)  # 8 periods of 1 us: 7 or more starts of each switch after t = 0


class Bad(Exception):
    pass


def read(path):
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except (OSError, ValueError) as error:
        raise Bad(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise Bad(f"{path}: expected 8 finite columns over many points, found shape {data.shape}")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise Bad(f"{path}: time is not monotonic")
    vdd = float(np.median(data[:, 1]))
    names = ["s_bp", "s_bp_b", "s_in", "s_in_b", "s_fl", "s_fl_b"]
    return t, vdd, dict(zip(names, data[:, 2:].T))


def on_intervals(t, vdd, true, comp):
    """[(start, end)] of the switch's ON state; start None if ON at t = 0, end None if ON at the end."""
    # margin > 0 while a gate is ON: the NMOS gate above 0.1 vdd, the PMOS gate below 0.9 vdd
    m_n = true - ON_FRACTION * vdd
    m_p = (1 - ON_FRACTION) * vdd - comp
    margin = np.maximum(m_n, m_p)

    def crossing(k, sig):
        # time between t[k-1] and t[k] where sig (the ON-deciding margin) crosses 0
        a, b = sig[k - 1], sig[k]
        return t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)) if a != b else t[k]

    on = margin > 0
    out, start = [], (None if on[0] else "off")
    for k in range(1, len(t)):
        if on[k] and not on[k - 1]:
            # the first gate to cross into ON decides the start
            cands = [crossing(k, s) for s in (m_n, m_p) if s[k] > 0 and s[k - 1] <= 0]
            start = min(cands) if cands else t[k]
        elif on[k - 1] and not on[k]:
            # the last gate to leave ON decides the end
            cands = [crossing(k, s) for s in (m_n, m_p) if s[k - 1] > 0 and s[k] <= 0]
            end = max(cands) if cands else t[k]
            out.append((None if start is None else start, end))
            start = "off"
    if on[-1]:
        out.append((start, None))
    return out


def least_gap(path):
    t, vdd, g = read(path)
    iv = {s: on_intervals(t, vdd, g[s], g[s + "_b"]) for s in ("s_bp", "s_in", "s_fl")}
    gaps = []
    for first, second in PAIRS:
        for start, _ in iv[second]:
            if start is None:
                continue
            ends = [(a, e) for a, e in iv[first] if a is None or a < start]
            if not ends:
                continue
            a, e = ends[-1]
            gaps.append(start - (e if e is not None else t[-1]))
    if len(gaps) < MIN_HANDOVERS:
        raise Bad(f"{path}: only {len(gaps)} handovers found (at least {MIN_HANDOVERS} expected)")
    return 1e9 * min(gaps)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        nominal = least_gap(folder / "gates.txt")
        overlap = least_gap(folder / "gates_overlap.txt")
    except Bad as why:
        print(f"function_gap: {why}", file=sys.stderr)
        return 1
    print(f"gap_nominal_ns = {nominal:.4f}")
    print(f"gap_overlap_ns = {overlap:.4f}")
    print(f"gap_ns = {min(nominal, overlap):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
