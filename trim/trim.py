#!/usr/bin/env python3
"""Production trim of railtrim-sampler's bias current: the tester procedure.

The tester logs the macro's supply current at each trim code 0..15 with the macro static in track
(trk = trk_e = 1, hld = 0) at 1.2 V. This procedure converts each reading to bias current through the mirror
ratio IDD/I_bias of a typical schematic simulation in the same static state (trim/mirror_ratio.json, written by
trim/make_ratio.py), and returns the code whose estimated bias current is nearest the 2 uA target.

It refuses the part, with a message on stderr and exit status 2, for: a file that can't be read, a missing or
repeated code, a value that is not a number, a zero or negative current, data not monotonic in code beyond the
tester's resolution (the current must fall as the code rises), a target outside the span of the measured codes
(out of trim range), and a chosen code still estimated further from target than the specification's 4% limit.

Usage: trim.py LOG.csv [--ratio trim/mirror_ratio.json] [--target-ua 2.0] [--resolution-ua 0.02] [--json]
LOG.csv has a header line naming its columns: 'code' and either 'idd_ua' (microamps) or 'idd_a' (amps).
"""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

CODES = range(16)
TARGET_UA = 2.0
LIMIT_PCT = 4.0  # the specification's bias_trim row: within 4% of 2 uA after trim
HERE = Path(__file__).resolve().parent


class Refused(Exception):
    """The part can't be trimmed, or its data can't be trusted; the message says why."""


def read_log(path):
    """{code: supply current in uA} from a tester's CSV log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Refused(f"cannot read the tester log {path}: {error.strerror}") from None
    kept = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    rows = [(number, fields) for (number, _), fields in zip(kept, csv.reader(line for _, line in kept))]
    if not rows:
        raise Refused(f"{path}: the log is empty")
    header = [name.strip().lower() for name in rows[0][1]]
    if "code" not in header or not ({"idd_ua", "idd_a"} & set(header)):
        raise Refused(f"{path}: the header must name 'code' and 'idd_ua' or 'idd_a', not {', '.join(rows[0][1])}")
    column = "idd_ua" if "idd_ua" in header else "idd_a"
    scale = 1.0 if column == "idd_ua" else 1e6
    at_code, at_idd = header.index("code"), header.index(column)
    found = {}
    for number, row in rows[1:]:
        if len(row) != len(header):
            raise Refused(f"{path}, line {number}: {len(row)} fields where the header has {len(header)}")
        code_text, idd_text = row[at_code].strip(), row[at_idd].strip()
        try:
            code = int(code_text)
        except ValueError:
            raise Refused(f"{path}, line {number}: code {code_text!r} is not a whole number") from None
        if code not in CODES:
            raise Refused(f"{path}, line {number}: code {code} is outside 0..15")
        try:
            idd = float(idd_text) * scale
        except ValueError:
            raise Refused(f"{path}, line {number}: supply current {idd_text!r} is not a number") from None
        if not math.isfinite(idd):
            raise Refused(f"{path}, line {number}: supply current {idd_text!r} is not a finite number")
        if idd <= 0:
            raise Refused(f"{path}, line {number}: supply current {idd_text} at code {code} is zero or negative")
        if code in found:
            raise Refused(f"{path}, line {number}: code {code} is repeated")
        found[code] = idd
    missing = [code for code in CODES if code not in found]
    if missing:
        raise Refused(f"{path}: no reading for code{'s' * (len(missing) > 1)} {', '.join(map(str, missing))}")
    return found


def read_ratio(path):
    """{code: IDD/I_bias} from the generated mirror-ratio file."""
    try:
        data = json.loads(Path(path).read_text())
        ratio = {int(code): float(value) for code, value in data["ratio"].items()}
    except OSError as error:
        raise Refused(f"cannot read the mirror ratio {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise Refused(f"{path}: not a mirror-ratio file (a JSON object with 'ratio': {{code: IDD/I_bias}})") from None
    if sorted(ratio) != list(CODES) or not all(math.isfinite(r) and r > 1 for r in ratio.values()):
        raise Refused(f"{path}: the ratio must give a finite IDD/I_bias above 1 for every code 0..15")
    return ratio


def choose(idd_ua, ratio, target_ua=TARGET_UA, resolution_ua=0.02):
    """The code nearest target and the estimate behind it. Raises Refused as the module's text says."""
    if not (resolution_ua >= 0 and math.isfinite(resolution_ua)):
        raise Refused(f"the tester's resolution must be a finite number >= 0, not {resolution_ua}")
    for code in CODES[1:]:
        rise = idd_ua[code] - idd_ua[code - 1]
        if rise > resolution_ua:
            raise Refused(f"supply current rises by {rise:.4g} uA from code {code - 1} to {code}, more than the "
                          f"tester's resolution of {resolution_ua:g} uA: the data are not monotonic in code")
    bias = {code: idd_ua[code] / ratio[code] for code in CODES}
    if not bias[CODES[-1]] <= target_ua <= bias[CODES[0]]:
        raise Refused(f"out of trim range: {target_ua:g} uA lies outside the codes' span, "
                      f"{bias[CODES[-1]]:.4g} uA (code 15) to {bias[CODES[0]]:.4g} uA (code 0)")
    code = min(CODES, key=lambda c: (abs(bias[c] - target_ua), c))
    error_pct = 100 * (bias[code] / target_ua - 1)
    if abs(error_pct) > LIMIT_PCT:
        raise Refused(f"code {code} is the nearest, but its bias is estimated at {bias[code]:.4g} uA, "
                      f"{error_pct:+.2f}% from target, beyond the {LIMIT_PCT:g}% limit: the trim step is too coarse here")
    return {"code": code, "ibias_ua": bias[code], "error_pct": error_pct, "bias_ua": bias}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("log", help="tester log: CSV with columns code and idd_ua (or idd_a)")
    parser.add_argument("--ratio", default=str(HERE / "mirror_ratio.json"), help="mirror ratio file (generated)")
    parser.add_argument("--target-ua", type=float, default=TARGET_UA)
    parser.add_argument("--resolution-ua", type=float, default=0.02, help="tester's resolution of supply current")
    parser.add_argument("--json", action="store_true", help="print the result as JSON")
    args = parser.parse_args(argv)
    try:
        if not (args.target_ua > 0 and math.isfinite(args.target_ua)):
            raise Refused(f"the target must be a positive number of uA, not {args.target_ua}")
        result = choose(read_log(args.log), read_ratio(args.ratio), args.target_ua, args.resolution_ua)
    except Refused as why:
        print(f"trim: refused: {why}", file=sys.stderr)
        return 2
    if args.json:
        print(json.dumps({key: result[key] for key in ("code", "ibias_ua", "error_pct")}))
    else:
        print(f"code {result['code']}: bias estimated at {result['ibias_ua']:.4f} uA ({result['error_pct']:+.2f}% from target)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
