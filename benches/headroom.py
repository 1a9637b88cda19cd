#!/usr/bin/env python3
"""headroom: V_DS - V_DS,sat of every core device at the hold operating point (rows headroom_margin,
headroom_lowv_hot; DR3, DR14), on the core that signoff gives: the schematic or the extracted core.

benches/headroom.sp is the deck; its device list depends on the netlist (device names on the schematic, one device
per finger on the extraction), so this command bench writes it from $SIGNOFF_NETLIST through benches/core_devices.py
and runs the deck in $SIGNOFF_DIR with the corner's header ($SIGNOFF_HEADER). It prints min_margin_mv and the worst
device with the schematic device it belongs to, and exits non-zero, printing no figure, when the netlist cannot be
read device by device or a simulation fails.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_devices  # noqa: E402
import macro  # noqa: E402

ROOT = macro.ROOT


def device_lines(devs):
    names = [f"{d['name']}.n{d['model']}" for d in devs]
    lines = []
    for k in range(0, len(names), 8):
        lines.append("set devs = ( " + ("$devs " if k else "") + " ".join(names[k:k + 8]) + " )")
    lines.append(f"let ndev_expected = {len(names)}")
    return "\n".join(lines)


def main():
    try:
        netlist = Path(macro.env("SIGNOFF_NETLIST"))
        devs = core_devices.devices(netlist.read_text())
        body = macro.expand_includes(ROOT / "benches" / "headroom.sp")
        title, rest = body.split("\n", 1)
        rest, n = re.subn(r"(?m)^\* @DEVICES@.*$", device_lines(devs), rest)
        if n != 1:
            raise macro.SimulationFailed("benches/headroom.sp has no single '* @DEVICES@' line")
        deck = f"{title}\n" + macro.header() + f".include {netlist}\n" + rest
        values = macro.run("headroom", deck)
        (margin,) = macro.require(values, "min_margin_mv")
        log = (Path(macro.env("SIGNOFF_DIR")) / "headroom.log").read_text()
        worst = re.search(r"(?m)^worst: (\S+) (.*)$", log)
        if not worst:
            raise macro.SimulationFailed("the deck named no worst device")
    except (macro.SimulationFailed, core_devices.DeviceError, OSError) as why:
        print(f"headroom bench: {why}", file=sys.stderr)
        return 1
    name = worst.group(1).rsplit(".", 1)[0]
    of = {d["name"]: d for d in devs}.get(name)
    where = f"{name}" + (f" (finger of {of['of']}: d={of['d']} g={of['g']} s={of['s']})" if of and of["of"] != name
                         else "")
    print(f"worst: {where} {worst.group(2)}")
    print(f"devices_read = {len(devs)}")
    print(f"min_margin_mv = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
