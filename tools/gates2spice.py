#!/usr/bin/env python3
"""Convert a flat Yosys gate netlist (write_verilog -noattr) on kit std cells to a SPICE subcircuit.

Each instance is written with the cell's ports in the order of the kit's `.subckt` line, matched by pin NAME
(never by position). Nets that the netlist joins with `assign` are joined: an internal alias takes its partner's
name, and two ports of one net are tied by a 0 V source. Constants are tied to the supply nets.

Refused (message on stderr, exit 1): an unknown cell or pin, a cell pin left open or connected by position,
a net with more than one driver, a cell input that nothing drives, an output port with no driver, and a net named
with --must-drive (the TG gate nets) that is not driven by exactly one cell output or constant.

usage: gates2spice.py --verilog N.v --top TOP --spice-lib CELLS.spice --liberty CELLS.lib -o OUT.spice
                      [--ports "p1 p2 ... vdd vss"] [--must-drive "n1 n2 ..."] [--power VDD=vdd,VSS=vss]
"""
import argparse
import os
import re
import sys


class ConvertError(Exception):
    pass


# ---------------------------------------------------------------- kit views
def read_spice_ports(path):
    """Port lists of every .subckt in a SPICE library, continuation lines joined."""
    ports, lines = {}, []
    with open(path, encoding="utf-8", errors="replace") as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            names = [t for t in tok[2:] if "=" not in t]
            ports[tok[1]] = names
    if not ports:
        raise ConvertError(f"no .subckt found in {path}")
    return ports


def read_liberty(path):
    """{cell: {pin: (direction, function)}} and {cell: set(pg_pins)} from a Liberty file."""
    text = open(path, encoding="utf-8", errors="replace").read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    cells, pg = {}, {}
    tok_re = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;]*);|\{|\}')
    stack = []  # (group, name)
    for m in tok_re.finditer(text):
        if m.group(1):
            stack.append((m.group(1), m.group(2).strip()))
            if m.group(1) == "cell":
                cells.setdefault(m.group(2).strip(), {})
                pg.setdefault(m.group(2).strip(), set())
            elif m.group(1) == "pg_pin" and len(stack) >= 2 and stack[-2][0] == "cell":
                pg[stack[-2][1]].add(m.group(2).strip())
        elif m.group(3):
            if len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
                cell, pin = stack[-2][1], stack[-1][1]
                d, fn = cells[cell].get(pin, (None, None))
                val = m.group(4).strip().strip('"')
                if m.group(3) == "direction":
                    d = val
                elif m.group(3) == "function":
                    fn = val
                cells[cell][pin] = (d, fn)
        elif m.group(0) == "{":
            stack.append(("?", ""))
        elif m.group(0) == "}":
            if stack:
                stack.pop()
    if not cells:
        raise ConvertError(f"no cell found in {path}")
    return cells, pg


# ---------------------------------------------------------------- Verilog netlist
TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<esc>\\\S+)
  | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;:.=#])
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    pos, out = 0, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise ConvertError(f"cannot read the netlist near: {text[pos:pos + 40]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind == "ws":
            continue
        val = m.group(kind)
        if kind == "esc":
            kind, val = "id", val[1:]
        out.append((kind, val))
    return out


def const_bits(tok):
    m = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", tok)
    width = int(m.group(1)) if m.group(1) else 32
    base = m.group(2).lower()
    digits = m.group(3).replace("_", "").lower()
    if any(c in "xz?" for c in digits):
        raise ConvertError(f"constant {tok} has x or z bits: nothing can drive them")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return ["1" if (value >> i) & 1 else "0" for i in reversed(range(width))]


def bus_bits(name, r):
    """The bit names of a net, MSB first: name, or name[msb] ... name[lsb]."""
    if r is None:
        return [name]
    step = -1 if r[0] >= r[1] else 1
    return [f"{name}[{j}]" for j in range(r[0], r[1] + step, step)]


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []      # names as in the module header
        self.dirs = {}            # port name -> input/output/inout
        self.ranges = {}          # signal -> (msb, lsb) or None
        self.assigns = []         # (lhs bits, rhs bits)
        self.cells = []           # (type, inst, {pin: bits or None}, positional flag)


def parse_netlist(text):
    toks = tokenize(text)
    i, mods = 0, {}

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else (None, None)

    def take(val=None):
        nonlocal i
        if i >= len(toks):
            raise ConvertError("netlist ends early")
        t = toks[i]
        if val is not None and t[1] != val:
            raise ConvertError(f"expected {val!r}, found {t[1]!r}")
        i += 1
        return t

    def rng():
        if peek()[1] != "[":
            return None
        take("[")
        msb = int(take()[1])
        take(":")
        lsb = int(take()[1])
        take("]")
        return (msb, lsb)

    def expr(mod):
        """Bits of an expression, MSB first: each a net name, or '0' / '1'."""
        k, v = peek()
        if v == "{":
            take("{")
            bits = []
            while True:
                bits += expr(mod)
                if peek()[1] == ",":
                    take(",")
                    continue
                take("}")
                return bits
        if k == "const":
            take()
            return const_bits(v)
        if k == "num":
            take()
            return const_bits("32'd" + v)
        if k == "id":
            take()
            if peek()[1] == "[":
                take("[")
                a = int(take()[1])
                if peek()[1] == ":":
                    take(":")
                    b = int(take()[1])
                    take("]")
                    step = -1 if a >= b else 1
                    return [f"{v}[{j}]" for j in range(a, b + step, step)]
                take("]")
                return [f"{v}[{a}]"]
            if v not in mod.ranges:
                raise ConvertError(f"module {mod.name}: net {v} is used but not declared")
            return bus_bits(v, mod.ranges[v])
        raise ConvertError(f"module {mod.name}: cannot read an expression at {v!r}")

    while i < len(toks):
        k, v = take()
        if v != "module":
            raise ConvertError(f"expected 'module', found {v!r}")
        mod = Module(take()[1])
        if mod.name in mods:
            raise ConvertError(f"module {mod.name} is defined twice")
        mods[mod.name] = mod
        if peek()[1] == "#":
            raise ConvertError(f"module {mod.name}: parameters are not supported")
        if peek()[1] == "(":
            take("(")
            while peek()[1] != ")":
                kk, vv = take()
                if vv in ("input", "output", "inout", "wire", "reg", "logic"):
                    raise ConvertError(f"module {mod.name}: ANSI port declarations are not supported")
                if kk != "id":
                    raise ConvertError(f"module {mod.name}: bad port list at {vv!r}")
                mod.port_order.append(vv)
                if peek()[1] == ",":
                    take(",")
            take(")")
        take(";")
        while True:
            k, v = peek()
            if v is None:
                raise ConvertError(f"module {mod.name} has no endmodule")
            if v == "endmodule":
                take()
                break
            if v in ("input", "output", "inout", "wire", "reg", "logic", "tri", "supply0", "supply1"):
                take()
                if peek()[1] in ("wire", "reg", "logic", "signed"):
                    take()
                r = rng()
                while True:
                    name = take()[1]
                    prev = mod.ranges.get(name, "unset")
                    if prev != "unset" and prev != r:
                        raise ConvertError(f"module {mod.name}: net {name} declared with two widths")
                    mod.ranges[name] = r
                    if v in ("input", "output", "inout"):
                        mod.dirs[name] = v
                    if v in ("supply0", "supply1"):
                        raise ConvertError(f"module {mod.name}: supply nets are not supported")
                    if peek()[1] == "=":
                        raise ConvertError(f"module {mod.name}: net declaration assignments are not supported")
                    if peek()[1] == ",":
                        take(",")
                        continue
                    take(";")
                    break
                continue
            if v == "assign":
                take()
                lhs = expr(mod)
                take("=")
                rhs = expr(mod)
                take(";")
                if len(rhs) < len(lhs):
                    raise ConvertError(f"module {mod.name}: assign with fewer bits on the right than on the left")
                rhs = rhs[len(rhs) - len(lhs):]
                mod.assigns.append((lhs, rhs))
                continue
            if k == "id":
                ctype = take()[1]
                if peek()[1] == "#":
                    raise ConvertError(f"cell {ctype}: parameterised instances are not supported")
                inst = take()[1]
                take("(")
                pins, positional = {}, False
                while peek()[1] != ")":
                    if peek()[1] == ".":
                        take(".")
                        pin = take()[1]
                        take("(")
                        if peek()[1] == ")":
                            bits = None
                        else:
                            bits = expr(mod)
                        take(")")
                        if pin in pins:
                            raise ConvertError(f"instance {inst}: pin {pin} connected twice")
                        pins[pin] = bits
                    else:
                        positional = True
                        expr(mod)
                    if peek()[1] == ",":
                        take(",")
                take(")")
                take(";")
                mod.cells.append((ctype, inst, pins, positional))
                continue
            raise ConvertError(f"module {mod.name}: cannot read a statement starting {v!r}")
    return mods


# ---------------------------------------------------------------- conversion
def spice_name(bit):
    s = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def convert(text, top, spice_ports, lib_cells, lib_pg, power, expect_ports=None, must_drive=(), source="netlist"):
    """Returns the SPICE text; raises ConvertError with every problem found."""
    mods = parse_netlist(text)
    if top not in mods:
        raise ConvertError(f"no module {top} in the netlist (found: {', '.join(mods) or 'none'})")
    others = [m for m in mods if m != top]
    if others:
        raise ConvertError(f"the netlist is hierarchical (modules {', '.join(others)}): flatten it first")
    mod = mods[top]
    errors = []
    pwr_nets = list(dict.fromkeys(power.values()))       # e.g. vdd, vss
    const_net = {"1": power.get("VDD", pwr_nets[0]), "0": power.get("VSS", pwr_nets[-1])}

    # ports, bit-expanded, in header order
    port_bits, port_dir = [], {}
    for p in mod.port_order:
        if p not in mod.dirs:
            errors.append(f"port {p} has no direction")
            continue
        bits = bus_bits(p, mod.ranges.get(p))
        for b in bits:
            port_bits.append(b)
            port_dir[b] = mod.dirs[p]
    for n in pwr_nets:
        if n in (spice_name(b).lower() for b in port_bits) or n in [spice_name(w).lower() for w in mod.ranges]:
            errors.append(f"the netlist already has a net named {n}, the supply net's name")

    uf = UnionFind()
    for b in port_bits:
        uf.find(b)
    for n in pwr_nets:
        uf.find("<" + n + ">")
    for lhs, rhs in mod.assigns:
        for a, b in zip(lhs, rhs):
            if b in ("0", "1"):
                b = "<" + const_net[b] + ">"
            uf.union(a, b)

    # instances
    drivers, readers, insts = {}, {}, []
    for ctype, inst, pins, positional in mod.cells:
        if ctype not in spice_ports or ctype not in lib_cells:
            where = "kit SPICE" if ctype not in spice_ports else "Liberty"
            errors.append(f"instance {inst}: unknown cell {ctype} (not in the {where})")
            continue
        if positional:
            errors.append(f"instance {inst} ({ctype}): pins connected by position; only by name is accepted")
            continue
        kit_ports = spice_ports[ctype]
        pg = set(lib_pg.get(ctype, set())) | set(power)
        conn = {}
        for pin, bits in pins.items():
            if pin not in kit_ports:
                errors.append(f"instance {inst} ({ctype}): unknown pin {pin} (the kit's ports: {' '.join(kit_ports)})")
                continue
            if pin in pg:
                errors.append(f"instance {inst} ({ctype}): supply pin {pin} is connected in the netlist")
                continue
            if bits is None:
                errors.append(f"instance {inst} ({ctype}): pin {pin} is left open")
                continue
            if len(bits) != 1:
                errors.append(f"instance {inst} ({ctype}): pin {pin} gets {len(bits)} bits")
                continue
            b = bits[0]
            if b in ("0", "1"):
                b = "<" + const_net[b] + ">"
            uf.find(b)
            conn[pin] = b
        for kp in kit_ports:
            if kp in pg:
                if kp not in power:
                    errors.append(f"instance {inst} ({ctype}): supply pin {kp} has no net (give it with --power)")
                continue
            if kp not in pins:
                errors.append(f"instance {inst} ({ctype}): pin {kp} is not connected")
                continue
            if kp not in lib_cells[ctype]:
                errors.append(f"instance {inst} ({ctype}): pin {kp} has no direction in the Liberty")
        for pin, b in conn.items():
            d = lib_cells[ctype].get(pin, (None, None))[0]
            (drivers if d == "output" else readers).setdefault(b, []).append(f"{inst}.{pin}")
        insts.append((ctype, inst, conn))

    # classes of joined nets
    classes = {}
    for n in list(uf.parent):
        classes.setdefault(uf.find(n), []).append(n)
    cls_of = {n: uf.find(n) for n in uf.parent}

    def class_drivers(c):
        out = []
        for n in classes[c]:
            out += drivers.get(n, [])
            if n.startswith("<"):
                out.append("supply " + n.strip("<>"))
        return out

    def class_inputs(c):
        return [n for n in classes[c] if port_dir.get(n) in ("input", "inout")]

    for c, members in classes.items():
        d = class_drivers(c)
        pw = [n for n in members if n.startswith("<")]
        if len(pw) > 1:
            errors.append(f"nets {', '.join(sorted(members))} short {' and '.join(p.strip('<>') for p in pw)}")
        if len(d) > 1:
            errors.append(f"net {sorted(members)[0]} has {len(d)} drivers: {', '.join(d)}")
        if not d and not class_inputs(c):
            rd = []
            for n in members:
                rd += readers.get(n, [])
            if rd:
                errors.append(f"net {sorted(members)[0]} is read by {', '.join(rd)} but nothing drives it")
    for b in port_bits:
        if port_dir[b] == "output":
            c = cls_of[b]
            if not class_drivers(c) and not class_inputs(c):
                errors.append(f"output {b} has no driver")
    for n in must_drive:
        if n not in cls_of:
            errors.append(f"net {n} (--must-drive) is not in the netlist")
            continue
        d = class_drivers(cls_of[n])
        if len(d) != 1:
            errors.append(f"net {n} (--must-drive) has {len(d)} drivers among the cells" +
                          (f": {', '.join(d)}" if d else "; a port or an alias alone does not drive it"))

    # names: supply > first port > the shortest member
    order = {b: k for k, b in enumerate(port_bits)}
    rep, ties = {}, []
    for c, members in classes.items():
        pw = [n for n in members if n.startswith("<")]
        ports = sorted([n for n in members if n in order], key=order.get)
        if pw:
            name = pw[0].strip("<>")
            tied = ports
        elif ports:
            name = spice_name(ports[0])
            tied = ports[1:]
        else:
            name = spice_name(sorted(members, key=lambda s: (len(s), s))[0])
            tied = []
        rep[c] = name
        ties += [(spice_name(p), name) for p in tied]
    seen = {}
    for c, name in rep.items():
        key = name.lower()
        if key in seen and seen[key] != c:
            errors.append(f"two different nets both become {name} in SPICE (names are case-blind there)")
        seen[key] = c
    inst_names = {}
    for ctype, inst, conn in insts:
        key = ("x" + spice_name(inst)).lower()
        if key in inst_names:
            errors.append(f"instances {inst_names[key]} and {inst} both become X{spice_name(inst)} in SPICE")
        inst_names[key] = inst

    sub_ports = [spice_name(b) for b in port_bits] + pwr_nets
    if expect_ports is not None and sub_ports != list(expect_ports):
        errors.append(f"subcircuit ports would be '{' '.join(sub_ports)}', expected '{' '.join(expect_ports)}'")
    if errors:
        raise ConvertError("\n".join(errors))

    out = [f"* {top}: gate netlist on the kit's std cells, written by tools/gates2spice.py from {source}",
           "* Each instance lists the cell's pins in the order of the kit's .subckt line, matched by name.",
           f".subckt {top} {' '.join(sub_ports)}"]
    for ctype, inst, conn in insts:
        nets = []
        for kp in spice_ports[ctype]:
            nets.append(power[kp] if kp in power else rep[cls_of[conn[kp]]])
        out.append(f"X{spice_name(inst)} {' '.join(nets)} {ctype}")
    for port, name in ties:
        out.append(f"* {port} is the same net as {name} in the netlist: tied by a 0 V source")
        out.append(f"Valias_{port} {port} {name} 0")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--spice-lib", required=True, help="the kit's std cell SPICE (.subckt port order)")
    ap.add_argument("--liberty", required=True, help="the kit's Liberty (pin directions)")
    ap.add_argument("--power", default="VDD=vdd,VSS=vss", help="cell supply pin = subcircuit net, comma separated")
    ap.add_argument("--ports", help="expected subcircuit port order, space separated")
    ap.add_argument("--must-drive", default="", help="nets that need exactly one driving cell, space separated")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        power = dict(kv.split("=", 1) for kv in a.power.split(",") if kv)
        text = open(a.verilog, encoding="utf-8").read()
        sp = read_spice_ports(a.spice_lib)
        cells, pg = read_liberty(a.liberty)
        result = convert(text, a.top, sp, cells, pg, power,
                         expect_ports=a.ports.split() if a.ports else None,
                         must_drive=a.must_drive.split(), source=os.path.basename(a.verilog))
    except (ConvertError, OSError, ValueError) as e:
        for line in str(e).splitlines():
            print(f"gates2spice: error: {line}", file=sys.stderr)
        return 1
    with open(a.output + ".tmp", "w", encoding="utf-8") as f:
        f.write(result)
    os.replace(a.output + ".tmp", a.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
