#!/usr/bin/env python3
"""boost_loop: each gain-boost loop's phase margin in hold, outputs at 0 and at full scale (row boost_pm, DR16).

The loops lie inside the `ota` subcircuit, so no deck can cut them on the core as listed. This command bench builds the
cut from the netlist that signoff gives ($SIGNOFF_NETLIST), so that every size and device of the core is the one under
test and nothing is copied by hand:
  ota_bcut   the `ota` subcircuit with the gate of the one device on gcp (the cascode M3) moved to a new net gcp_g,
             likewise gcn -> gcn_g (M4); ports: ota's, then gcp gcp_g gcn gcn_g (amplifier output, cascode gate)
  core_bcut  the `core` subcircuit with ota_bcut in place of ota, and those four nets as ports
Then it runs benches/boost_loop.sp (Middlebrook's double injection between gcp and gcp_g, and gcn and gcn_g) in the
hold configuration of benches/include/hold_static.spice, its core replaced by core_bcut, at hs_vod = 0, +0.3, -0.3 V.
On the extracted core (flat: signoff's extraction keeps the schematic's net names, x1/gcp becomes x1_gcp, and
gives one device per finger) the same cut is made in `core` itself: every finger whose gate is on x1_gcp (the
cascode M3's) gets its gate on gcp_g, likewise x1_gcn -> gcn_g; the wiring capacitance extracted on x1_gcp stays on
the amplifier's side of the cut (the gate's own capacitance moves with the gate).
Devices are found by their nets (signoff renumbers devices, not nets). It refuses, printing no figure and exiting
non-zero, if the netlist has no `core` subcircuit, if the schematic's ota has not exactly one device with its gate on
gcp (or gcn), if the extraction has none on x1_gcp (or x1_gcn) or has one that is not an NMOS, or if a simulation
fails.
Figures: od_<case>_v, pm_<case>_p, pm_<case>_n, boost_pm_deg (the worst), ugf_mhz (the lowest), lf_gain_db (the lowest).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

ROOT = macro.ROOT
CASES = [("zero", 0.0), ("pos", 0.3), ("neg", -0.3)]   # hs_vod: outp - outn held by the DC loop (+-0.15 V per side)
LOOPS = [("gcp", "gcp_g"), ("gcn", "gcn_g")]


def logical_lines(text):
    """Lines with SPICE continuations (+) joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt(lines, name):
    """(header tokens, body lines) of .subckt NAME."""
    for k, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            for j in range(k + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return tok, lines[k + 1:j]
            raise macro.SimulationFailed(f"subcircuit {name} has no .ends")
    raise macro.SimulationFailed(f"the netlist has no subcircuit {name}")


def nodes_and_model(tok):
    """Nodes and the model/subcircuit name of an instance line (tokens before the first name=value)."""
    plain = [t for t in tok[1:] if "=" not in t]
    return plain[:-1], plain[-1]


def has_subckt(lines, name):
    return any(len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name for t in (l.split() for l in lines))


def cut_flat(lines):
    """The cut in a flat extracted core: every device gated by x1_gcp (x1_gcn) moves its gate to gcp_g (gcn_g)."""
    core_head, core_body = subckt(lines, "core")
    notes = []
    for gate_net, new_net in LOOPS:
        hits = 0
        for k, line in enumerate(core_body):
            tok = line.split()
            if not tok or tok[0][0] not in "xXmM":
                continue
            nodes, model = nodes_and_model(tok)
            if len(nodes) == 4 and nodes[1] == f"x1_{gate_net}":
                if "nmos" not in model.lower():
                    raise macro.SimulationFailed(f"core (extracted): {tok[0]} ({model}) has its gate on x1_{gate_net}; "
                                                 "only the cascode's NMOS fingers should")
                tok[2] = new_net
                core_body[k] = " ".join(tok)
                hits += 1
        if hits == 0:
            raise macro.SimulationFailed(f"core (extracted): no device has its gate on x1_{gate_net} (the cascode's "
                                         "gate, driven by its boost amplifier)")
        notes.append(f"* {hits} fingers of the cascode: gate moved from x1_{gate_net} to {new_net}")
    extra = []
    for gate_net, new_net in LOOPS:
        extra += [f"x1_{gate_net}", new_net]
    return "\n".join(["* core_bcut: written by benches/boost_loop.py from the extracted core; the gates of the",
                      "* cascodes are cut from their boost amplifiers' outputs (x1_gcp -> gcp_g, x1_gcn -> gcn_g).",
                      " ".join([".subckt", "core_bcut"] + core_head[2:] + extra)] + notes + core_body
                     + [".ends core_bcut"]) + "\n"


def cut_netlist(text):
    lines = logical_lines(text)
    if not has_subckt(lines, "ota"):
        return cut_flat(lines)
    ota_head, ota_body = subckt(lines, "ota")
    core_head, core_body = subckt(lines, "core")
    body = []
    for gate_net, new_net in LOOPS:
        hits = []
        for k, line in enumerate(ota_body):
            tok = line.split()
            if not tok or not tok[0][0] in "xXmM":
                continue
            nodes, model = nodes_and_model(tok)
            if "mos" in model.lower() and len(nodes) == 4 and nodes[1] == gate_net:
                hits.append(k)
        if len(hits) != 1:
            raise macro.SimulationFailed(f"ota: {len(hits)} devices have their gate on {gate_net} (the cascode's "
                                         "gate, driven by its boost amplifier), not one")
        tok = ota_body[hits[0]].split()
        tok[2] = new_net
        ota_body = ota_body[:hits[0]] + [" ".join(tok)] + ota_body[hits[0] + 1:]
        body.append(f"* {tok[0]}: the cascode, its gate moved from {gate_net} to {new_net}")
    extra = [n for pair in LOOPS for n in pair]
    out = ["* ota_bcut, core_bcut: written by benches/boost_loop.py from the netlist's ota and core; the gates of the",
           "* cascodes are cut from their boost amplifiers' outputs (gcp -> gcp_g, gcn -> gcn_g) for injection.",
           " ".join([".subckt", "ota_bcut"] + ota_head[2:] + extra)] + body + ota_body + [".ends ota_bcut"]
    found = 0
    core_new = []
    for line in core_body:
        tok = line.split()
        if tok and tok[0][0] in "xX":
            nodes, model = nodes_and_model(tok)
            if model == "ota":
                core_new.append(" ".join([tok[0]] + nodes + extra + ["ota_bcut"]))
                found += 1
                continue
        core_new.append(line)
    if found != 1:
        raise macro.SimulationFailed(f"core: {found} instances of ota, not one")
    out += [" ".join([".subckt", "core_bcut"] + core_head[2:] + extra)] + core_new + [".ends core_bcut"]
    return "\n".join(out) + "\n"


def hold_config(vod):
    text = macro.expand_includes(ROOT / "benches" / "include" / "hold_static.spice")
    text, n = re.subn(r"(?m)^\.param hs_vod = 0$", f".param hs_vod = {vod}", text)
    if n != 1:
        raise macro.SimulationFailed("hold_static.spice has no single '.param hs_vod = 0' line")
    text, n = re.subn(r"(?m)^(Xcore .*) core$", r"\1 gcp gcp_g gcn gcn_g core_bcut", text)
    if n != 1:
        raise macro.SimulationFailed("hold_static.spice has no single 'Xcore ... core' line")
    return text


def main():
    try:
        netlist = Path(macro.env("SIGNOFF_NETLIST"))
        cut = cut_netlist(netlist.read_text())
        deck_body = (ROOT / "benches" / "boost_loop.sp").read_text()
        title, rest = deck_body.split("\n", 1)
        results = {}
        for name, vod in CASES:
            deck = (f"{title}\n" + macro.header() + f".include {netlist}\n" + cut + hold_config(vod) + "\n" + rest)
            values = macro.run(f"boost_{name}", deck)
            od, pm_p, pm_n = macro.require(values, "od_v", "pm_p", "pm_n")
            results[name] = dict(od=od, pm_p=pm_p, pm_n=pm_n, ugf=[values.get("ugf_p_mhz"), values.get("ugf_n_mhz")],
                                 lf=[values.get("lf_db_p"), values.get("lf_db_n")])
    except (macro.SimulationFailed, OSError) as why:
        print(f"boost_loop bench: {why}", file=sys.stderr)
        return 1
    pms, ugfs, lfs = [], [], []
    for name, _ in CASES:
        r = results[name]
        print(f"od_{name}_v = {r['od']:.6g}")
        print(f"pm_{name}_p = {r['pm_p']:.4f}")
        print(f"pm_{name}_n = {r['pm_n']:.4f}")
        pms += [r["pm_p"], r["pm_n"]]
        ugfs += [u for u in r["ugf"] if u is not None]
        lfs += [x for x in r["lf"] if x is not None]
    if min(pms) <= -180:
        print("boost_pm_deg = -180")
        return 0
    print(f"ugf_mhz = {min(ugfs):.6g}")
    print(f"lf_gain_db = {min(lfs):.4f}")
    print(f"boost_pm_deg = {min(pms):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
