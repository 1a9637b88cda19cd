#!/usr/bin/env python3
"""headroom: V_DS - V_DS,sat of every core device at the hold operating point (rows headroom_margin,
headroom_lowv_hot; DR3, DR14), on the core that signoff gives: the schematic or the extracted core.

benches/headroom.sp is the deck; its device list depends on the netlist (device names on the schematic, one device
per finger on the extraction), so this command bench writes it from $SIGNOFF_NETLIST through benches/core_devices.py
and runs the deck in $SIGNOFF_DIR with the corner's header ($SIGNOFF_HEADER). It prints min_margin_mv and the worst
device with the schematic device it belongs to, and exits non-zero, printing no figure, when the netlist cannot be
read device by device or a simulation fails.

Composite devices (issue 12, review repair): a series stack of schematic devices of one model that share their gate,
the inner node joining nothing else (the CMFB half-tails' reference MEG over MEG2: two 16 um devices as one of 32 um),
is one long device. Its channel pinches off at its drain end only, so its V_DS,sat is V_DS of the lower devices (in
triode, as a long channel's source end is) plus V_DS,sat of the top one: the composite's V_DS - V_DS,sat is the top
device's own. The bench judges the stack by its top device and leaves the lower ones out of the minimum (it names
each stack it found). It prints the least margin of the OTA's devices (x1) and of the CMFB's (x2) apart
(min_margin_ota_mv, min_margin_cmfb_mv, each with its worst device), and min_margin_mv, the lesser, for the rows.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_devices  # noqa: E402
import macro  # noqa: E402

ROOT = macro.ROOT


GROUPS = (("ota", "x1."), ("cmfb", "x2."))


def stacks(schematic):
    """{lower schematic device: top schematic device} of every series stack with a shared gate (see the docstring),
    read from the schematic's devices (an extracted finger may have drain and source swapped): devices A over B of one
    model, one gate net, A's source = B's drain, and that inner net on no other device terminal of the core. A stack
    of three comes out as two pairs, both lower devices mapped to the top."""
    schem = {d["path"]: dict(d, of=d["path"]) for d in schematic}
    terminals = {}
    for d in schem.values():
        for net in (d["d"], d["g"], d["s"]):
            terminals[net] = terminals.get(net, 0) + 1
    lower = {}
    for a in schem.values():
        for b in schem.values():
            if a is b or a["model"] != b["model"] or a["g"] != b["g"] or a["s"] != b["d"]:
                continue
            if terminals[a["s"]] == 2:  # the inner node: a's source and b's drain, nothing else
                lower[b["of"]] = a["of"]
    top = {}
    for low in lower:
        t = lower[low]
        while t in lower:
            t = lower[t]
        top[low] = t
    return top


def group_of(dev):
    for name, prefix in GROUPS:
        if dev["of"].startswith(prefix):
            return name
    raise core_devices.DeviceError(f"{dev['name']} (of {dev['of']}) is in neither the OTA (x1) nor the CMFB (x2)")


def device_lines(devs, lower):
    lines = []
    for group, _ in GROUPS:
        names = [f"{d['name']}.n{d['model']}" for d in devs if group_of(d) == group and d["of"] not in lower]
        if not names:
            raise core_devices.DeviceError(f"the core has no {group} device to judge")
        var = f"devs_{group}"
        for k in range(0, len(names), 8):
            lines.append(f"set {var} = ( " + (f"${var} " if k else "") + " ".join(names[k:k + 8]) + " )")
        lines.append(f"let ndev_{group}_expected = {len(names)}")
    return "\n".join(lines)


def main():
    try:
        netlist = Path(macro.env("SIGNOFF_NETLIST"))
        devs = core_devices.devices(netlist.read_text())
        lower = stacks(core_devices.schematic_devices(netlist.read_text()))
        body = macro.expand_includes(ROOT / "benches" / "headroom.sp")
        title, rest = body.split("\n", 1)
        rest, n = re.subn(r"(?m)^\* @DEVICES@.*$", device_lines(devs, lower), rest)
        if n != 1:
            raise macro.SimulationFailed("benches/headroom.sp has no single '* @DEVICES@' line")
        deck = f"{title}\n" + macro.header() + f".include {netlist}\n" + rest
        values = macro.run("headroom", deck)
        margins = {g: macro.require(values, f"min_margin_{g}_mv")[0] for g, _ in GROUPS}
        log = (Path(macro.env("SIGNOFF_DIR")) / "headroom.log").read_text()
        worst = {}
        for group, _ in GROUPS:
            found = re.search(rf"(?m)^worst_{group}: (\S+) (.*)$", log)
            if not found:
                raise macro.SimulationFailed(f"the deck named no worst device of the {group}")
            worst[group] = found
    except (macro.SimulationFailed, core_devices.DeviceError, OSError) as why:
        print(f"headroom bench: {why}", file=sys.stderr)
        return 1
    by_name = {d["name"]: d for d in devs}
    for low, top in sorted(lower.items()):
        print(f"# composite: {low} under {top} (shared gate), judged by {top}, its drain end")
    for group, _ in GROUPS:
        name = worst[group].group(1).rsplit(".", 1)[0]
        of = by_name.get(name)
        where = f"{name}" + (f" (finger of {of['of']}: d={of['d']} g={of['g']} s={of['s']})"
                             if of and of["of"] != name else "")
        print(f"worst_{group}: {where} {worst[group].group(2)}")
    print(f"devices_read = {len(devs)}")
    for group, _ in GROUPS:
        print(f"min_margin_{group}_mv = {margins[group]:.4f}")
    print(f"min_margin_mv = {min(margins.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
