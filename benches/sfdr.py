#!/usr/bin/env python3
"""sfdr: spurious-free dynamic range of the whole macro (stretch row sfdr, typical corner).

benches/sfdr.sp is one quarter of the record: 16 held values of a coherent 31/64 MHz tone after one period of
warm-up. This script runs the four quarters at once (chunk = 0..3, one ngspice thread each, in $SIGNOFF_DIR, the
corner's header and the cells from signoff), joins their 64 held values in record order into samples.txt, and takes
their FFT. The tone is coherent (31 cycles in 64 samples), so no window is used: the signal is bin 31, and SFDR is
its power over that of the largest other bin (DC excluded). Prints tone_vpp and sfdr_db; exits non-zero, printing no
figure, when a quarter fails or its samples are missing or not finite.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
N, BIN, QUARTERS = 64, 31, 4
PER = N // QUARTERS


def sfdr(held):
    """(tone_vpp, sfdr_db) of N coherent held samples, the tone in bin BIN."""
    power = np.abs(np.fft.rfft(held)) ** 2
    spurs = np.delete(power[1:], BIN - 1)
    return 2 * 2 * np.sqrt(power[BIN]) / N, 10 * np.log10(power[BIN] / spurs.max())


def quarter(chunk, title, circuit, control, folder, netlist):
    """Runs one quarter; returns its PER held values."""
    out = folder / f"samples_{chunk}.txt"
    if out.exists():
        out.unlink()
    body, count = re.subn(r"(?m)^\.param chunk = 0$", f".param chunk = {chunk}", circuit)
    tail, wrote = re.subn(r"\bsamples_quarter\.txt\b", out.name, control)
    if count != 1 or wrote != 1:
        raise macro.SimulationFailed("benches/sfdr.sp has no single '.param chunk = 0' line or samples_quarter.txt")
    macro.run(f"sfdr_{chunk}", f"{title}\n" + macro.header() + f".include {netlist}\n" + body + tail)
    try:
        held = np.array([float(line.split()[-1]) for line in out.read_text().splitlines() if line.strip()])
    except (OSError, ValueError, IndexError) as error:
        raise macro.SimulationFailed(f"cannot read the held samples of quarter {chunk} in {out}: {error}")
    if held.size != PER or not np.all(np.isfinite(held)):
        raise macro.SimulationFailed(f"{out} holds {held.size} samples, not {PER} finite ones")
    return held


def main():
    try:
        folder = Path(macro.env("SIGNOFF_DIR"))
        netlist = macro.env("SIGNOFF_NETLIST")
        title, circuit, control = macro.split_deck(ROOT / "benches/sfdr.sp")
        with ThreadPoolExecutor(max_workers=QUARTERS) as pool:
            parts = list(pool.map(lambda c: quarter(c, title, circuit, control, folder, netlist), range(QUARTERS)))
        held = np.concatenate(parts)
        (folder / "samples.txt").write_text("".join(f"{k} {v:.10e}\n" for k, v in enumerate(held)))
        tone_vpp, sfdr_db = sfdr(held)
        print(f"tone_vpp = {tone_vpp:.6g}")
        print(f"sfdr_db = {sfdr_db:.3f}")
        return 0
    except macro.SimulationFailed as err:
        print(f"sfdr: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
