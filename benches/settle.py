#!/usr/bin/env python3
"""settle: settling of the held output after trim (row settle).

1. Trim search at 27 C and 1.2 V under the corner's process (as benches/trim_bench.py: the tester's procedure on
   whole-macro supply current), giving the code.
2. At the corner's supply and temperature, with that code: a +0.3 V then a -0.3 V differential sample (a 0.6 V
   differential step each way; every hold starts from the reset output), each read 450 ns into its hold.
3. The reference (DR8): the same sample in a second run whose hold lasts 5 us, read at its end.
err_mv = worst |output 450 ns into hold - output at the end of the 5 us hold| of the two steps.

For the datasheet's plot only (tools/plots.py; no figure reads it), the standard run also writes settle_wave.txt into
the run's folder: the differential output during each of the two 450 ns holds, every 2.5 ns (interpolated from the
simulator's points), beside the two 5 us references. ngspice's full waveform (settle_wave_raw.txt) is deleted once
it has been decimated.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402
import trim_bench  # noqa: E402

STEP = 0.3  # half of the 0.6 V differential step: the held sample goes to +0.3 V, then to -0.3 V


def clock(long_hold=None):
    """PWL clock sources. Two periods of the standard clock; long_hold = 1 or 2 stretches that period's hold to 5 us."""
    def wave(edges, start):
        level, points = start, [f"0 {{{'vdd' if start else 0}}}"]
        for t in edges:
            points.append(f"{t}n {{{'vdd' if level else 0}}}")
            level = not level
            points.append(f"{t + 1}n {{{'vdd' if level else 0}}}")
        return "PWL(" + " ".join(points) + ")"
    hold_end = {1: 5510, 2: 6510}.get(long_hold)
    if long_hold == 1:
        trk, trke, hld = [500], [490], [510, hold_end]
    elif long_hold == 2:
        trk, trke, hld = [500, 1000, 1500], [490, 1000, 1490], [510, 990, 1510, hold_end]
    else:
        trk, trke, hld = [500, 1000, 1500], [490, 1000, 1490], [510, 990, 1510, 1990]
    return f"Vtrk trk 0 {wave(trk, True)}\nVtrke trk_e 0 {wave(trke, True)}\nVhld hld 0 {wave(hld, False)}"


WAVE_RAW = "settle_wave_raw.txt"
HOLDS_NS = (510, 1510)  # hld's rising edges of the standard run: the up step's hold, then the down step's
WAVE_STEP_NS = 2.5


def held(code, long_hold, at_ns, wave=False):
    vd = f"PWL(0 {STEP} 995n {STEP} 996n {-STEP})"
    stop = max(at_ns) + 5
    meas = "\n".join(f"meas tran h{i} FIND v(outd) AT={t}n" for i, t in enumerate(at_ns))
    write = f"wrdata {WAVE_RAW} v(outd)" if wave else ""
    deck = macro.header() + macro.macro(clock(long_hold), vd, code, f"""
.save v(outd)
.control
set num_threads=1
tran 0.5n {stop}n
{meas}
print {' '.join(f'h{i}' for i in range(len(at_ns)))}
{write}
.endc
""")
    values = macro.run(f"settle_{long_hold or 'standard'}", deck)
    return macro.require(values, *(f"h{i}" for i in range(len(at_ns))))


def write_wave(slow_up, slow_down):
    """settle_wave.txt from ngspice's waveform of the standard run: the output during each 450 ns hold, decimated."""
    folder = Path(macro.env("SIGNOFF_DIR"))
    raw = folder / WAVE_RAW
    if not raw.exists():
        raise macro.SimulationFailed(f"the standard run wrote no {raw}")
    points = [tuple(float(v) for v in line.split()[:2]) for line in raw.read_text().splitlines() if line.strip()]
    if len(points) < 100:
        raise macro.SimulationFailed(f"{raw} holds {len(points)} points")

    def at(t_s):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t_s <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t_s - t0) / (t1 - t0)
        raise macro.SimulationFailed(f"{raw} does not reach {t_s * 1e9:.1f} ns")

    lines = ["# settle: the differential output of the standard run during each 450 ns hold (benches/settle.py)",
             f"# up_5us_v = {slow_up:.9f}", f"# down_5us_v = {slow_down:.9f}",
             "# t_into_hold_ns up_v down_v"]
    steps = int(450 / WAVE_STEP_NS)
    for k in range(steps + 1):
        t = k * WAVE_STEP_NS
        up, down = (at((start + t) * 1e-9) for start in HOLDS_NS)
        lines.append(f"{t:.1f} {up:.9f} {down:.9f}")
    (folder / "settle_wave.txt").write_text("\n".join(lines) + "\n")
    raw.unlink()


def main():
    try:
        picked, _ = trim_bench.trim_search(temp=27, vdd=1.2)
        code = picked["code"]
        fast_up, fast_down = held(code, None, [960, 1960], wave=True)
        (slow_up,) = held(code, 1, [5500])
        (slow_down,) = held(code, 2, [6500])
        write_wave(slow_up, slow_down)
    except macro.SimulationFailed as why:
        print(f"settle bench: {why}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"up_450ns_v = {fast_up:.9f}")
    print(f"up_5us_v = {slow_up:.9f}")
    print(f"down_450ns_v = {fast_down:.9f}")
    print(f"down_5us_v = {slow_down:.9f}")
    print(f"err_mv = {1000 * max(abs(fast_up - slow_up), abs(fast_down - slow_down)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
