"""tools/gates2spice.py on small gate netlists (tests/cases/logic/) and on the real phase_logic netlist.

The real netlist is made afresh by tools/synth_logic.sh (Yosys, the kit's typical Liberty) in a temporary folder.
"""
import importlib.util
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SPICE_LIB = PDK / "spice" / "sg13g2_stdcell.spice"
LIBERTY = PDK / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CONVERTER = ROOT / "tools" / "gates2spice.py"
TG_NETS = ["s_bp", "s_bp_b", "s_in", "s_in_b", "s_fl", "s_fl_b", "s_rst", "s_rst_b"]
PORTS = "trk trk_e hld s_bp_fb s_bp_b_fb s_in_fb s_in_b_fb s_fl_fb s_fl_b_fb s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b vdd vss".split()

spec = importlib.util.spec_from_file_location("gates2spice", CONVERTER)
g2s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(g2s)


@pytest.fixture(scope="module")
def kit():
    assert SPICE_LIB.is_file() and LIBERTY.is_file(), f"kit std cells not found under {PDK}"
    ports = g2s.read_spice_ports(SPICE_LIB)
    cells, pg = g2s.read_liberty(LIBERTY)
    return ports, cells, pg


def run_cli(case, top, tmp_path, *extra):
    out = tmp_path / f"{top}.spice"
    r = subprocess.run([sys.executable, str(CONVERTER), "--verilog", str(CASES / case), "--top", top,
                        "--spice-lib", str(SPICE_LIB), "--liberty", str(LIBERTY), "-o", str(out), *extra],
                       capture_output=True, text=True)
    return r, out


def instances(text):
    """{instance: (cell, [nets])} and the 0 V ties [(a, b)] of a converted subcircuit."""
    inst, ties = {}, []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        if t[0].upper().startswith("X"):
            inst[t[0]] = (t[-1], t[1:-1])
        elif t[0].upper().startswith("V"):
            assert t[3] == "0", line
            ties.append((t[1], t[2]))
    return inst, ties


def subckt_ports(text):
    m = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M)
    return m.group(1).split()


# ---------------------------------------------------------------- small cases
def test_alias_joined(tmp_path):
    r, out = run_cli("alias.v", "alias_case", tmp_path)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    inst, ties = instances(text)
    assert subckt_ports(text) == ["a", "b", "y1", "y2", "z", "vdd", "vss"]
    # the internal alias n2 takes n1's name: the inverter's output is the nand's input
    assert inst["Xu1"] == ("sg13g2_inv_1", ["n1", "a", "vdd", "vss"])
    assert inst["Xu2"] == ("sg13g2_nand2_1", ["y1", "n1", "b", "vdd", "vss"])
    assert "n2" not in text.split()
    # two ports on one net: tied by a 0 V source; a constant: tied to the supply
    assert ("y2", "y1") in ties
    assert ("z", "vss") in ties


def test_missing_driver_refused(tmp_path):
    r, out = run_cli("missing_driver.v", "missing_driver", tmp_path)
    assert r.returncode != 0
    assert "output s has no driver" in r.stderr
    assert not out.exists()


def test_port_alias_is_no_driver_for_gate_nets(tmp_path):
    r, out = run_cli("port_alias_only.v", "port_alias_only", tmp_path)
    assert r.returncode == 0, r.stderr          # a plain output may come straight from an input port
    out.unlink()
    r, out = run_cli("port_alias_only.v", "port_alias_only", tmp_path, "--must-drive", "s")
    assert r.returncode != 0
    assert "net s (--must-drive) has 0 drivers" in r.stderr
    assert not out.exists()


def test_unknown_pin_refused(tmp_path):
    r, out = run_cli("unknown_pin.v", "unknown_pin", tmp_path)
    assert r.returncode != 0
    assert "unknown pin Z" in r.stderr
    assert not out.exists()


def test_unknown_cell_refused(tmp_path):
    r, out = run_cli("unknown_cell.v", "unknown_cell", tmp_path)
    assert r.returncode != 0
    assert "unknown cell sg13g2_inv_3" in r.stderr
    assert not out.exists()


def test_port_order_by_name(tmp_path, kit):
    r, out = run_cli("port_order.v", "port_order", tmp_path)
    assert r.returncode == 0, r.stderr
    inst, _ = instances(out.read_text())
    ports = kit[0]
    assert ports["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert inst["Xu1"] == ("sg13g2_a21oi_1", ["y", "a", "b", "c", "vdd", "vss"])
    assert ports["sg13g2_nand2b_1"] == ["Y", "A_N", "B", "VDD", "VSS"]
    assert inst["Xu2"] == ("sg13g2_nand2b_1", ["w", "a", "b", "vdd", "vss"])


@pytest.mark.parametrize("case, top, message", [
    ("two_drivers.v", "two_drivers", "net y has 2 drivers"),
    ("floating_input.v", "floating_input", "is read by u2.B but nothing drives it"),
    ("floating_input.v", "floating_input", "pin B is left open"),
    ("positional.v", "positional", "connected by position"),
])
def test_other_refusals(tmp_path, case, top, message):
    r, out = run_cli(case, top, tmp_path)
    assert r.returncode != 0
    assert message in r.stderr
    assert not out.exists()


def test_bus_bits_and_concatenation(tmp_path):
    r, out = run_cli("bus.v", "bus_case", tmp_path)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    inst, ties = instances(text)
    assert subckt_ports(text) == ["a_1", "a_0", "y_1", "y_0", "vdd", "vss"]
    # y = {n[0], n[1]}: y[1] is n[0], y[0] is n[1]
    assert inst["Xu0"] == ("sg13g2_inv_1", ["y_1", "a_0", "vdd", "vss"])
    assert inst["Xu1"] == ("sg13g2_inv_1", ["y_0", "a_1", "vdd", "vss"])
    assert ties == []


def test_expected_port_order_enforced(tmp_path):
    r, _ = run_cli("alias.v", "alias_case", tmp_path, "--ports", "b a y1 y2 z vdd vss")
    assert r.returncode != 0
    assert "expected 'b a y1 y2 z vdd vss'" in r.stderr


# ---------------------------------------------------------------- the real netlist
@pytest.fixture(scope="module")
def phase_logic(tmp_path_factory):
    out = tmp_path_factory.mktemp("rtl")
    r = subprocess.run(["bash", str(ROOT / "tools" / "synth_logic.sh"), str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return (out / "phase_logic.spice").read_text()


def nets_and_drivers(text, kit):
    """Union of nets tied by 0 V sources, and each class's driving cell pins (by name, from the Liberty)."""
    ports, cells, _ = kit
    inst, ties = instances(text)
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            a = parent[a]
        return a
    for a, b in ties:
        parent[find(a)] = find(b)
    drivers, pins_of = {}, {}
    for name, (cell, nets) in inst.items():
        assert cell in ports, f"{name}: unknown cell {cell}"
        assert len(nets) == len(ports[cell]), f"{name}: {len(nets)} nets for {len(ports[cell])} ports"
        pins = dict(zip(ports[cell], nets))
        pins_of[name] = (cell, pins)
        for pin, net in pins.items():
            if cells[cell].get(pin, (None,))[0] == "output":
                drivers.setdefault(find(net), []).append(f"{name}.{pin}")
    return find, drivers, pins_of


def test_every_tg_gate_net_has_one_driver(phase_logic, kit):
    """DR11: each TG gate net, aliases joined, is driven by exactly one cell output."""
    assert subckt_ports(phase_logic) == PORTS
    find, drivers, _ = nets_and_drivers(phase_logic, kit)
    for n in TG_NETS:
        assert len(drivers.get(find(n), [])) == 1, f"{n}: drivers {drivers.get(find(n), [])}"
    # s_rst is s_in's net, s_rst_b is s_in_b's
    assert find("s_rst") == find("s_in") and find("s_rst_b") == find("s_in_b")


def liberty_eval(fn, values):
    expr = fn.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
    return bool(eval(expr, {"__builtins__": {}}, dict(values)))


def equations(trk, trk_e, hld, bp_fb, bp_b_fb, in_fb, in_b_fb, fl_fb, fl_b_fb):
    """rtl/phase_logic.sv's equations, the feedback inputs free (the delay cells as wires): the eight gate nets."""
    bp_busy = bp_fb or not bp_b_fb
    in_idle = not in_fb and in_b_fb
    fl_busy = fl_fb or not fl_b_fb
    act = trk or trk_e or bp_busy
    p = (hld and not act and in_idle) or fl_busy       # the hold permit
    want = {"s_bp": trk and trk_e and not in_idle,
            "s_in": act and not p,
            "s_fl": hld and not (trk or trk_e) and p}
    want["s_rst"] = want["s_in"]
    for k in list(want):
        want[k + "_b"] = not want[k]
    return want


def test_closed_loop_settles_to_architecture():
    """With the feedback tied as the top level ties it, every state of trk, trk_e and hld settles, from every start
    of the eight gate nets, to architecture.md's equations s_bp = trk & trk_e & fl_idle,
    s_in = (trk | trk_e | bp_busy) & fl_idle, s_fl = hld & !(trk | trk_e) & in_idle (with the settled gates), and
    never to s_fl on with s_in or s_bp. The netlist's own equations are test_logic_equations_and_structure's."""
    for trk, trk_e, hld in itertools.product([False, True], repeat=3):
        for start in itertools.product([False, True], repeat=6):
            g = dict(zip(["s_bp", "s_bp_b", "s_in", "s_in_b", "s_fl", "s_fl_b"], start))
            for _ in range(20):
                new = equations(trk, trk_e, hld, g["s_bp"], g["s_bp_b"], g["s_in"], g["s_in_b"], g["s_fl"], g["s_fl_b"])
                new = {k: new[k] for k in g}
                if new == g:
                    break
                g = new
            else:
                pytest.fail(f"trk {trk} trk_e {trk_e} hld {hld}, start {start}: no rest in 20 steps")
            bp_busy, in_idle, fl_idle = g["s_bp"] or not g["s_bp_b"], not g["s_in"] and g["s_in_b"], \
                not g["s_fl"] and g["s_fl_b"]
            arch = {"s_bp": trk and trk_e and fl_idle, "s_in": (trk or trk_e or bp_busy) and fl_idle,
                    "s_fl": hld and not (trk or trk_e) and in_idle}
            assert {k: g[k] for k in arch} == arch, f"trk {trk} trk_e {trk_e} hld {hld}, start {start}: {g}"
            assert not (g["s_fl"] and (g["s_in"] or g["s_bp"])), f"trk {trk} trk_e {trk_e} hld {hld}: {g}"


def test_logic_equations_and_structure(phase_logic, kit):
    """The converted netlist computes rtl/phase_logic.sv's equations (equations() above) for all 512 input states
    (each phase waits for both gates of the switch it follows, DR15), and no complement is made from its own true
    output (nor the reverse)."""
    _, cells, _ = kit
    find, drivers, pins_of = nets_and_drivers(phase_logic, kit)
    inputs = PORTS[:9]
    for bits in itertools.product([0, 1], repeat=9):
        v = dict(zip(inputs, bits))
        val = {find(n): bool(x) for n, x in v.items()}
        val[find("vdd")], val[find("vss")] = True, False
        for _ in range(len(pins_of) + 1):          # combinational: settles within depth sweeps
            changed = False
            for name, (cell, pins) in pins_of.items():
                ins = {p: val.get(find(n)) for p, n in pins.items()
                       if cells[cell].get(p, (None,))[0] == "input"}
                if None in ins.values():
                    continue
                for p, n in pins.items():
                    if cells[cell].get(p, (None,))[0] == "output":
                        y = liberty_eval(cells[cell][p][1], ins)
                        if val.get(find(n)) != y:
                            val[find(n)] = y
                            changed = True
            if not changed:
                break
        got = {k: val.get(find(k)) for k in TG_NETS}
        want = equations(*(bool(v[k]) for k in inputs))
        assert got == want, f"inputs {v}: got {got}"
    # structure: the gate driving s_X_b does not read s_X, and the reverse
    for x in ("s_bp", "s_in", "s_fl"):
        for a, b in ((x, x + "_b"), (x + "_b", x)):
            (drv,) = drivers[find(a)]
            cell, pins = pins_of[drv.split(".")[0]]
            read = {find(n) for p, n in pins.items() if cells[cell].get(p, (None,))[0] == "input"}
            assert find(b) not in read, f"{a} is made from {b} by {drv}"


def test_handover_feedback_through_delay_cells(phase_logic, kit):
    """DR15: every path from a feedback input of the s_in <-> s_fl handover to a switch output of the other side
    (s_in_fb, s_in_b_fb -> s_fl, s_fl_b; s_fl_fb, s_fl_b_fb -> s_in, s_in_b, s_rst, s_rst_b, s_bp, s_bp_b, as
    flow/constraint.sdc's min-delay checks name them) passes through at least 5 kit delay cells
    (sg13g2_dlygate4sd*), each side reaches the other's gates (s_fl's and s_in's) at all, and a delay chain has no
    tap (a delay cell's output that feeds the next delay cell feeds nothing else). Since issue 12 the handover runs
    through one chain on the hold permit; s_bp closes after s_in, so s_bp's wait for s_fl runs through s_in's gates
    and the top level's tie (s_in -> s_in_fb -> s_bp is an order, not a handover)."""
    find, drivers, pins_of = nets_and_drivers(phase_logic, kit)
    _, cells, _ = kit
    readers = {}
    for name, (cell, pins) in pins_of.items():
        for p, n in pins.items():
            if cells[cell].get(p, (None,))[0] == "input":
                readers.setdefault(find(n), []).append(name)

    def outputs_of(name):
        cell, pins = pins_of[name]
        return [find(n) for p, n in pins.items() if cells[cell].get(p, (None,))[0] == "output"]

    is_dly = {name: cell.startswith("sg13g2_dlygate4sd") for name, (cell, _) in pins_of.items()}
    other_side = {"s_in_fb": ["s_fl", "s_fl_b"], "s_in_b_fb": ["s_fl", "s_fl_b"],
                  "s_fl_fb": ["s_in", "s_in_b", "s_rst", "s_rst_b", "s_bp", "s_bp_b"],
                  "s_fl_b_fb": ["s_in", "s_in_b", "s_rst", "s_rst_b", "s_bp", "s_bp_b"]}
    for name in pins_of:
        if is_dly[name]:
            (out,) = outputs_of(name)
            rd = readers.get(out, [])
            assert len(rd) == 1 or not any(is_dly[r] for r in rd), f"{name}: its output is read by {rd} (a tap)"
    for start in ("s_in_fb", "s_in_b_fb", "s_fl_fb", "s_fl_b_fb"):
        # least delay cells to reach each net from start (0-1 breadth-first search over the cells)
        best = {find(start): 0}
        todo = [find(start)]
        while todo:
            todo.sort(key=lambda n: best[n])
            net = todo.pop(0)
            for name in readers.get(net, []):
                for out in outputs_of(name):
                    d = best[net] + (1 if is_dly[name] else 0)
                    if d < best.get(out, 1 << 30):
                        best[out] = d
                        todo.append(out)
        targets = {find(n) for n in other_side[start]}
        reached = {n: d for n, d in best.items() if n in targets}
        must = {find("s_fl")} if start.startswith("s_in") else {find("s_in")}
        assert must <= set(reached), f"{start}: does not reach {other_side[start][0]}'s gate"
        least = min(reached.values())
        assert least >= 5, f"{start}: a path to the other side's gates through only {least} delay cells"
