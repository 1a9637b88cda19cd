#!/usr/bin/env python3
"""boost_loop: every local loop's phase margin in hold, outputs at 0 and at full scale (row boost_pm, DR16).

The core's local loops (the two gain-boost loops, p and n, and the CMFB's control stack, c) lie inside the core, so
no deck can cut them on the core as listed. This command bench builds the cut from the netlist that signoff gives
($SIGNOFF_NETLIST), so that every size and device of the core is the one under test and nothing is copied by hand:
  1. the core flattened: on the schematic, `core`'s ota (x1) and cmfb (x2) inlined, their inner nets named as the
     extraction names them (x1/gcp -> x1_gcp); the extracted core is flat already (one device per finger);
  2. core_bcut: that flat core with every MOS whose gate is on a loop's net moved to the loop's y node:
     x1_gcp -> by_p (the cascode M3), x1_gcn -> by_n (M4), ctl_o -> by_c (the control device M8); the net itself
     (and its wiring capacitance) stays on the driving side, a port of core_bcut as bx_p, bx_n (ctl_o is one already);
Then it runs benches/boost_loop.sp in the hold configuration of benches/include/hold_static.spice, its core replaced
by core_bcut, at hs_vod = 0, +0.3, -0.3 V. Devices are found by their nets (signoff renumbers devices, not nets). It
refuses, printing no figure and exiting non-zero, if the netlist has no `core`, if a loop's net gates no device or a
device that is not an NMOS (on the schematic: not exactly one), or if a simulation fails.
Each margin is the phase distance of T from -1 at its crossing, and counts only if the closed loop also settles after a
kick (benches/boost_loop.sp, "Margin": the circuit with a loop cut need not be stable, so T alone cannot show it).
Figures: od_<case>_v, pm_<case>_<loop>, decay_<case>_<loop>_db, boost_pm_deg (the worst), ugf_mhz (the lowest),
lf_gain_db (the lowest).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_devices  # noqa: E402
import macro  # noqa: E402

ROOT = macro.ROOT
DECAY_MAX_DB = -40   # the closed-loop check: the kick's swing from 30 to 40 us against that from 2 to 12 us
CASES = [("zero", 0.0), ("pos", 0.3), ("neg", -0.3)]   # hs_vod: outp - outn held by the DC loop (+-0.15 V per side)
# loop: (label, the net that drives the cut gates, what drives it)
LOOPS = [("p", "x1_gcp", "boost amplifier p -> cascode M3"), ("n", "x1_gcn", "boost amplifier n -> cascode M4"),
         ("c", "ctl_o", "CMFB follower MSF -> control device M8")]


def flat_core(text):
    """(ports, element lines) of `core` with every subcircuit of the netlist inlined; nets inside instance xI are
    named xI_net, as the extraction names them (core_devices.leaves)."""
    cells = core_devices.subckts(text)
    if "core" not in cells:
        raise macro.SimulationFailed("the netlist has no subcircuit core")
    out = []
    for prefix, element, nets, model, params in core_devices.leaves(cells, "core"):
        name_out = f"{element[0]}{prefix}{element}" if prefix else element
        out.append(" ".join([name_out] + nets + ([model] if model else []) + params))
    return cells["core"][0], out


def ctl_i_load(body, supplies=("vss", "vdd")):
    """For the copy whose CM loop is open: a dummy of every MOS gated by ctl_i (the split tails), its gate on ctl_o
    and its drain and source on nodes held at their nets' DC level, so that ctl_o keeps the split tails' gate load
    while ctl_i is held (and their current stays out of the circuit)."""
    lines, held = [], []
    for line in body:
        tok = line.split()
        if tok[0][0] not in "xXmM":
            continue
        nodes = [t for t in tok[1:] if "=" not in t]
        params = [t for t in tok[1:] if "=" in t]
        if "mos" in nodes[-1].lower() and len(nodes) == 5 and nodes[1] == "ctl_i":
            d, _, s, b, model = nodes
            d, s = [n if n in supplies else f"{n}_held" for n in (d, s)]
            held += [n for n in (nodes[0], nodes[2]) if n not in supplies and n not in held]
            lines.append(" ".join([f"{tok[0][0]}dum_{tok[0]}", d, "ctl_o", s, b, model] + params))
    if not lines:
        raise macro.SimulationFailed("core: no device has its gate on ctl_i (the split tails)")
    for n in held:
        lines += [f"Rhold_{n} {n} {n}_lp 1G", f"Chold_{n} {n}_lp vss 1", f"Ehold_{n} {n}_held vss {n}_lp vss 1"]
    return [f"* the split tails' gate load on ctl_o: {len(lines) - 3 * len(held)} dummies, drains held at DC"] + lines


def cut_netlist(text, hierarchical, ctl_load=False):
    ports, body = flat_core(text)
    notes, extra = [], []
    if ctl_load:
        notes += ctl_i_load(body)
    for label, net, what in LOOPS:
        hits = 0
        for k, line in enumerate(body):
            tok = line.split()
            if tok[0][0] not in "xXmM":
                continue
            nodes = [t for t in tok[1:] if "=" not in t]
            model = nodes[-1].lower()
            if "mos" in model and len(nodes) == 5 and nodes[1] == net:
                if "nmos" not in model:
                    raise macro.SimulationFailed(f"core: {tok[0]} ({model}) has its gate on {net} ({what}); "
                                                 "only the loop's NMOS should")
                tok[2] = f"by_{label}"
                body[k] = " ".join(tok)
                hits += 1
        if hits == 0 or (hierarchical and hits != 1):
            raise macro.SimulationFailed(f"core: {hits} devices have their gate on {net} ({what})"
                                         + (", not one" if hierarchical else ""))
        notes.append(f"* loop {label} ({what}): {hits} device(s) moved from {net} to by_{label}")
        if net not in ports:
            extra += [net, f"by_{label}"]
        else:
            extra += [f"by_{label}"]
    head = " ".join([".subckt", "core_bcut"] + ports + extra)
    return "\n".join(["* core_bcut: written by benches/boost_loop.py from the core that signoff gives, flattened;",
                      "* each local loop cut at the gates that its net drives.", head] + notes + body
                     + [".ends core_bcut"]) + "\n"


# The control stack (c) is an inner loop of the CM loop: it is measured with the CM loop open above 1 Hz (ctl_i held
# at its operating point through a 1 GOhm / 1 F low-pass of ctl_o), so that its own stability is shown; the CM loop,
# with the stack closed inside it, is cm_loop's. Holding ctl_i would also take the split tails' gate load off ctl_o:
# that copy of the core carries a dummy of each split-tail device on ctl_o (ctl_i_load), so that the stack is shown
# stable with the load that it has in the circuit whose CM loop cm_loop opens. The boost loops (p, n) are measured
# with every other loop closed.
CM_OPEN = """* the CM loop opened above 1 Hz for loop c: ctl_i follows ctl_o only at DC
Rcmo ctl cmlp 1G
Ccmo cmlp 0 1
Ecmo ctl_i 0 cmlp 0 1
"""


def hold_config(vod, cm_open):
    text = macro.expand_includes(ROOT / "benches" / "include" / "hold_static.spice")
    text, n = re.subn(r"(?m)^\.param hs_vod = 0$", f".param hs_vod = {vod}", text)
    if n != 1:
        raise macro.SimulationFailed("hold_static.spice has no single '.param hs_vod = 0' line")
    ctl_i = "ctl_i" if cm_open else "ctl"
    text, n = re.subn(r"(?m)^(Xcore .*) ctl ctl core$", rf"\1 ctl {ctl_i} bx_p by_p bx_n by_n by_c core_bcut", text)
    if n != 1:
        raise macro.SimulationFailed("hold_static.spice has no single 'Xcore ... ctl ctl core' line")
    return text + ("\n" + CM_OPEN if cm_open else "")


def main():
    try:
        netlist = Path(macro.env("SIGNOFF_NETLIST"))
        text = netlist.read_text()
        cells = core_devices.subckts(text)
        hierarchical = "ota" in cells or "cmfb" in cells
        cuts = {False: cut_netlist(text, hierarchical), True: cut_netlist(text, hierarchical, ctl_load=True)}
        deck_body = (ROOT / "benches" / "boost_loop.sp").read_text()
        title, rest = deck_body.split("\n", 1)
        if len(re.findall(r"(?m)^set loops = \( p n c \)$", rest)) != 1:
            raise macro.SimulationFailed("benches/boost_loop.sp has no single 'set loops = ( p n c )' line")
        results = {}
        for name, vod in CASES:
            values = {}
            for run, loops, cm_open in (("", "p n", False), ("_c", "c", True)):
                deck = (f"{title}\n" + macro.header() + f".include {netlist}\n" + cuts[cm_open] + hold_config(vod, cm_open)
                        + "\n" + rest.replace("set loops = ( p n c )", f"set loops = ( {loops} )"))
                got = macro.run(f"boost_{name}{run}", deck)
                if run:
                    got = {k: v for k, v in got.items() if k.endswith("_c")}
                values.update(got)
            pms = macro.require(values, "od_v", *(f"pm_{label}" for label, _, _ in LOOPS))
            decays = macro.require(values, *(f"decay_db_{label}" for label, _, _ in LOOPS))
            # A margin read from T is one only for a loop that is stable when closed (benches/boost_loop.sp, Margin):
            # the closed-loop kick must have died away by 40 dB.
            for k, ((label, _, _), decay) in enumerate(zip(LOOPS, decays)):
                if decay > DECAY_MAX_DB:
                    print(f"boost_loop bench: case {name}, loop {label}: the closed loop does not settle after a kick "
                          f"({decay:.1f} dB, limit {DECAY_MAX_DB} dB): not stable", file=sys.stderr)
                    pms[1 + k] = -180.0
            results[name] = dict(od=pms[0], pm={label: pm for (label, _, _), pm in zip(LOOPS, pms[1:])},
                                 ugf=[values.get(f"ugf_mhz_{label}") for label, _, _ in LOOPS],
                                 lf=[values.get(f"lf_db_{label}") for label, _, _ in LOOPS],
                                 decay={label: decay for (label, _, _), decay in zip(LOOPS, decays)})
    except (macro.SimulationFailed, OSError) as why:
        print(f"boost_loop bench: {why}", file=sys.stderr)
        return 1
    pms, ugfs, lfs = [], [], []
    for name, _ in CASES:
        r = results[name]
        print(f"od_{name}_v = {r['od']:.6g}")
        for label, pm in r["pm"].items():
            print(f"pm_{name}_{label} = {pm:.4f}")
            pms.append(pm)
        for label, decay in r["decay"].items():
            print(f"decay_{name}_{label}_db = {decay:.1f}")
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
