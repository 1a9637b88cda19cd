#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote (Magic writes IHP's rppd without it).

Usage: $PYTHON_EXE tools/gds_extblock.py IN.gds OUT.gds

In each cell, the poly of each resistor (GatPoly 5/0 and PolyRes 128/0 that touch PolyRes) is grown by 0.18 um,
as Magic's own cifout rule for EXTBLOCK states, and written on 111/0. Run by `make layout` after Magic.
"""
import sys

import klayout.db as db


def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    poly = ly.layer(5, 0)
    polyres = ly.layer(128, 0)
    extb = ly.layer(111, 0)
    grow = int(round(0.18 / ly.dbu))
    count = 0
    for cell in ly.each_cell():
        res = db.Region(cell.shapes(polyres))
        if res.is_empty():
            continue
        body = (db.Region(cell.shapes(poly)) + res).merged().interacting(res)
        # grown, then gaps under 0.4 um closed (EXTB.b: 0.31 um space) across neighbouring bars
        close = int(round(0.2 / ly.dbu))
        cell.shapes(extb).insert(body.sized(grow).sized(close).sized(-close).merged())
        count += 1
    if count == 0:
        sys.exit("gds_extblock: no rppd (PolyRes 128/0) found in " + src)
    ly.write(dst)
    print(f"gds_extblock: EXTBlock added in {count} cell(s): {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
