"""Decks of the whole railtrim macro for the command benches (trim, settle, ratio), and running them.

A command bench gets from signoff the corner's header ($SIGNOFF_HEADER: models, .temp, .param vdd and the corner's
parameters), the cells it lists ($SIGNOFF_NETLIST) and a folder of its own ($SIGNOFF_DIR). Each deck here includes
those, then the top level (spice/railtrim.spice), and is run by ngspice in that folder. Any ngspice error, a non-zero
exit or a failed measure raises SimulationFailed, so that the bench exits non-zero and prints no figure.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = range(16)
# How the bias current is read in every bench (xschem/bias.sch states it): the multiplier's current flows through
# RFIX, between the bias cell's nets rtop and rfix; the bench drives a replica of RFIX (keep its w, l and b equal to
# RFIX's) with that voltage and reads the replica's current through a 0 V source. Devices are renumbered under
# signoff, nets are not, so this needs no device probe.
IBIAS_PROBE = """
Bibias ibias_p 0 V = v(xdut.xmacro.xbias.rtop) - v(xdut.xmacro.xbias.rfix)
Xibias ibias_p ibias_m 0 rppd w=2u l=44u b=3 m=1 mm_ok=0
Vibias ibias_m 0 0
"""


class SimulationFailed(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SimulationFailed(f"{name} is not set: run this bench through signoff (signoff sim/run)")
    return value


def header(temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where given (trim searches at 27 C, 1.2 V)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationFailed("the header has no single .temp line to set")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationFailed("the header has no single '.param vdd=' line to set")
    return text


def code_bits(code):
    """The trim code's four bit sources: one code held, or a list of codes stepped every CODE_US microseconds
    (1 ns edges), as sweep_codes reads them."""
    codes = [code] if isinstance(code, int) else list(code)
    lines = []
    for bit in range(4):
        levels = [(c >> bit) & 1 for c in codes]
        if len(codes) == 1:
            lines.append(f"Vt{bit} t{bit} 0 {{vdd*{levels[0]}}}")
            continue
        points = [f"0 {{vdd*{levels[0]}}}"]
        for i in range(1, len(codes)):
            edge_ns = i * CODE_US * 1000
            points.append(f"{edge_ns}n {{vdd*{levels[i - 1]}}} {edge_ns + 1}n {{vdd*{levels[i]}}}")
        lines.append(f"Vt{bit} t{bit} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def macro(clock, vd, code, extra=""):
    """The macro with its bench: supplies, references through a reference buffer's output (ref_pin), the given clock
    sources through kit clock buffers (clk_pins; both in benches/include/chip_pins.spice, as macro_env.spice has
    them, DR18), a differential input vd through 1 kOhm per side, and 1 pF loads."""
    return f"""
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/railtrim.spice
Vdd vdd 0 {{vdd}}
Vss vss 0 0
.include {ROOT}/benches/include/chip_pins.spice
Vocm vocm_src 0 {{vocm}}
Vicm vicm_src 0 {{vicm}}
Xrefocm vocm_src vocm ref_pin
Xreficm vicm_src vicm ref_pin
{code_bits(code)}
{clock}
Vddclk vdd_clk 0 {{vdd}}
Xclk vdd_clk vss trk trk_e hld trk_pin trk_e_pin hld_pin clk_pins
Vd vd 0 {vd}
Binp inp_s 0 V = {{vincm}} + 0.5*v(vd)
Binn inn_s 0 V = {{vincm}} - 0.5*v(vd)
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Xdut vdd vss inp inn outp outn trk_pin trk_e_pin hld_pin vocm vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
Bod outd 0 V = v(outp) - v(outn)
* The operating point, as benches/include/macro_env.spice finds it: the start of benches/include/op_start.spice
* (outputs at vocm, top plates at vicm; 1 TOhm from every node to ground).
.include {ROOT}/benches/include/op_start.spice
Xstart outp outn xdut.xmacro.xp xdut.xmacro.xn op_start
{extra}
"""


def static_track():
    """The tester's static state (DR12): track held, trk = trk_e = 1, hld = 0."""
    return "Vtrk trk 0 {vdd}\nVtrke trk_e 0 {vdd}\nVhld hld 0 0"


_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                    r"unable to open|undefined parameter|could not find")
_FAILED = re.compile(r"(?im)^\s*(\w+)\s*=\s*failed|meas\w*\s+\w+\s+(\w+).*failed")


def run(name, deck):
    """Runs a deck in the bench's folder; returns {name: value} of the 'name = number' lines it printed."""
    folder = Path(env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    failed = [m.group(1) or m.group(2) for m in _FAILED.finditer(log)]
    if done.returncode != 0 or bad or failed:
        why = bad[:2] or [f"failed measure {name}" for name in failed[:2]] or [f"exit code {done.returncode}"]
        raise SimulationFailed(f"ngspice failed on {path}: {'; '.join(why)}")
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def require(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationFailed(f"the deck printed no {', '.join(missing)}")
    return [values[name] for name in names]


CODE_US = 3  # each code's window in a sweep: 2 us to settle, then 1 us averaged


def sweep_codes(codes=CODES, temp=None, vdd=None):
    """Whole-macro supply current and bias current at each code, static in track: {code: (idd_ua, ibias_ua)}.
    One transient from the operating point at the first code, the code bits stepping every CODE_US microseconds;
    both currents are averaged over the last 1 us of each code's window. (One run in place of a run per code: the
    sixteen operating points were most of the time. At ss_cold on the extraction the currents agree with a fresh
    run per code within 4 ppm, and a 10 ns print step gives the same figures as 2 ns to 7 digits: scratch runs of
    the settle bench's decks, 2026-12-25; design notes, issue 6, integration I7.)"""
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes):
        raise SimulationFailed(f"sweep_codes: codes must be a non-empty list within 0..15, not {codes}")
    meas, prints = [], []
    for i, code in enumerate(codes):
        start, stop = i * CODE_US + CODE_US - 1, (i + 1) * CODE_US
        meas.append(f"meas tran iavg{i} AVG i(vdd) FROM={start}u TO={stop}u\n"
                    f"meas tran bavg{i} AVG i(vibias) FROM={start}u TO={stop}u")
        prints.append(f"let idd_ua{i} = -1e6*iavg{i}\nlet ibias_ua{i} = 1e6*bavg{i}\nprint idd_ua{i} ibias_ua{i}")
    deck = header(temp, vdd) + macro(static_track(), "0", codes, f"""
{IBIAS_PROBE}
.save i(vdd) i(vibias)
.control
set num_threads=1
tran 10n {len(codes) * CODE_US}u
{chr(10).join(meas)}
{chr(10).join(prints)}
.endc
""")
    name = f"static_code{codes[0]}" if len(codes) == 1 else f"static_codes{codes[0]}_{codes[-1]}"
    values = run(name, deck)
    return {code: tuple(require(values, f"idd_ua{i}", f"ibias_ua{i}")) for i, code in enumerate(codes)}


def expand_includes(path, depth=0):
    """A bench file's text with its own project-relative .includes inlined (a command bench's decks run in
    $SIGNOFF_DIR, where the project's relative paths do not reach)."""
    if depth > 4:
        raise SimulationFailed(f"includes nested too deep at {path}")
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if m and not m.group(1).startswith("/"):
            # as ngspice resolves it from the project's root: the path as given, else beside the including file
            # (spice/railtrim.spice includes ../build/rtl/phase_logic.spice)
            found = [p for p in (ROOT / m.group(1), Path(path).parent / m.group(1)) if p.is_file()]
            if not found:
                raise SimulationFailed(f"{path} includes {m.group(1)}, which is not there")
            out.append(f"* {line.strip()}")
            out.append(expand_includes(found[0], depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def split_deck(path):
    """A plain deck's title, its circuit (includes inlined, up to '.control') and its control part, for a command
    bench that runs the deck's circuit in decks of its own (benches/from_track.py, benches/sfdr.py)."""
    text = expand_includes(path)
    title, body = text.split("\n", 1)
    parts = re.split(r"(?im)^\.control\s*$", body, maxsplit=1)
    if len(parts) != 2:
        raise SimulationFailed(f"{path} has no .control section")
    return title, parts[0], ".control\n" + parts[1]
