#!/usr/bin/env python3
"""Post script of the sfdr bench: SFDR of the 64 held samples that benches/sfdr.sp wrote to samples.txt.

The tone is coherent (31 cycles in 64 samples), so no window is used: the signal is bin 31, and SFDR is its power over
that of the largest other bin (DC excluded). Exits non-zero, printing no figure, if the samples are missing or wrong.
"""
import os
import sys
from pathlib import Path

import numpy as np

N, BIN = 64, 31


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "samples.txt"
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        held = np.array([float(row[-1]) for row in rows])
    except (OSError, ValueError, IndexError) as error:
        print(f"sfdr_post: cannot read the held samples in {path}: {error}", file=sys.stderr)
        return 1
    if held.size != N or not np.all(np.isfinite(held)):
        print(f"sfdr_post: {path} holds {held.size} samples, not {N} finite ones", file=sys.stderr)
        return 1
    power = np.abs(np.fft.rfft(held)) ** 2
    spurs = np.delete(power[1:], BIN - 1)
    print(f"tone_vpp = {2 * 2 * np.sqrt(power[BIN]) / N:.6g}")
    print(f"sfdr_db = {10 * np.log10(power[BIN] / spurs.max()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
