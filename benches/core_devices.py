"""The core's MOS devices as ngspice names them, on the schematic or on the extracted core.

signoff hands a bench the core either as its xschem netlist (hierarchical: core -> x1 ota, x2 cmfb) or as Magic's
extraction (flat: one device per finger, renumbered X0, X1, ...; nets keep the schematic's names, x1/tail becoming
x1_tail). A bench that reads a device's operating point by name (@n.xdut.x1.xm9.nsg13_lv_nmos[vsat]) must therefore
find the names in the netlist it was given. `devices(netlist_text)` lists every MOS device of the core with the
flattened nets of its drain, gate and source and, on the extraction, the schematic device that it is a finger of
(matched by those nets against build/xschem/core.spice). A finger with drain and source on one net (a dummy) is
left out. It raises DeviceError where the netlist has no core, or where a finger matches no schematic device or a
schematic device has no finger, so a bench never reads a partial list.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "core.spice"


class DeviceError(Exception):
    pass


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            current = tok[1].lower()
            found[current] = ([t for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def _instance(tok):
    plain = [t for t in tok[1:] if "=" not in t]
    return plain[:-1], plain[-1].lower()


def leaves(cells, name, prefix="", netmap=None):
    """Every element of subckt `name` with its subcircuits inlined, as (prefix, element name, nets, model, params):
    a net inside instance xI is named xI_net, as the extraction names it (x1/tail -> x1_tail); prefix is the path of
    instances above the element (x1_), model is None for an element that has none (R, C)."""
    netmap = {p: p for p in cells[name][0]} if netmap is None else netmap
    for line in cells[name][1]:
        tok = line.split()
        if tok[0][0] in "*.":
            continue
        plain = [t for t in tok[1:] if "=" not in t]
        params = [t for t in tok[1:] if "=" in t]
        nodes, model = (plain[:-1], plain[-1].lower()) if tok[0][0] in "xXmM" else (plain, None)
        nets = [netmap.get(n, f"{prefix}{n}") for n in nodes]
        if model in cells:
            yield from leaves(cells, model, f"{prefix}{tok[0].lower()}_", dict(zip(cells[model][0], nets)))
        else:
            yield prefix, tok[0], nets, model, params


def _flatten(cells, name, prefix, netmap, out):
    """MOS devices of subckt `name`, nets renamed as the extraction names them (x1/tail -> x1_tail)."""
    for pre, element, nets, model, _ in leaves(cells, name, prefix, netmap):
        if model is not None and "mos" in model:
            out.append({"path": f"{pre.replace('_', '.')}{element.lower()}", "model": model,
                        "d": nets[0], "g": nets[1], "s": nets[2]})


def _schematic_devices(text):
    cells = subckts(text)
    if "core" not in cells:
        raise DeviceError("the netlist has no subcircuit core")
    out = []
    _flatten(cells, "core", "", {p: p for p in cells["core"][0]}, out)
    return out


def schematic_devices(netlist_text):
    """[{path, model, d, g, s}] of the schematic's MOS devices: from the netlist itself when it is the hierarchical
    xschem netlist, else from build/xschem/core.spice (the extraction's fingers may have drain and source swapped)."""
    cells = subckts(netlist_text)
    if "core" not in cells:
        raise DeviceError("the netlist has no subcircuit core")
    hierarchical = any(_instance(l.split())[1] in cells for l in cells["core"][1] if l.split()[0][0] in "xX")
    return _schematic_devices(netlist_text if hierarchical else _read_schematic())


def devices(netlist_text):
    """[{name, model, d, g, s, of}] for the core's MOS devices: name is the ngspice device under instance xdut
    (n.xdut.<name>.n<model>), `of` the schematic device (x1.xm9) it is or is a finger of."""
    cells = subckts(netlist_text)
    if "core" not in cells:
        raise DeviceError("the netlist has no subcircuit core")
    hierarchical = any(_instance(l.split())[1] in cells for l in cells["core"][1] if l.split()[0][0] in "xX")
    schem = _schematic_devices(netlist_text if hierarchical else _read_schematic())
    if hierarchical:
        return [dict(dev, name=dev["path"], of=dev["path"]) for dev in schem]
    out, used = [], set()
    for line in cells["core"][1]:
        tok = line.split()
        if tok[0][0] not in "xXmM":
            continue
        nodes, model = _instance(tok)
        if "mos" not in model:
            continue
        d, g, s = nodes[:3]
        if d == s:
            continue  # a dummy: drain and source on one net
        # Devices in parallel in the schematic (the split tail's M10 and M11) share every net: a finger belongs to
        # the group, and they share its operating point.
        match = sorted({m["path"] for m in schem if m["model"] == model and m["g"] == g and {m["d"], m["s"]} == {d, s}})
        if not match:
            raise DeviceError(f"extracted {tok[0]} ({model}, d={d} g={g} s={s}) matches no schematic device")
        used.update(match)
        out.append({"name": tok[0].lower(), "model": model, "d": d, "g": g, "s": s, "of": " or ".join(match)})
    missing = [m["path"] for m in schem if m["path"] not in used]
    if missing:
        raise DeviceError(f"schematic devices with no finger in the extraction: {', '.join(missing)}")
    return out


def _read_schematic():
    if not SCHEMATIC.is_file():
        raise DeviceError(f"{SCHEMATIC} is missing: run `make netlists`")
    return SCHEMATIC.read_text()
