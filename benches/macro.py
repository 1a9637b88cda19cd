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
    return "\n".join(f"Vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))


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


def sweep_codes(codes=CODES, temp=None, vdd=None):
    """Whole-macro supply current and bias current at each code, static in track: {code: (idd_ua, ibias_ua)}.
    Each code is a transient of 3 us from the operating point; both currents are averaged over its last 1 us."""
    found = {}
    for code in codes:
        deck = header(temp, vdd) + macro(static_track(), "0", code, f"""
{IBIAS_PROBE}
.save i(vdd) i(vibias)
.control
set num_threads=1
tran 2n 3u
meas tran iavg AVG i(vdd) FROM=2u TO=3u
meas tran bavg AVG i(vibias) FROM=2u TO=3u
let idd_ua = -1e6*iavg
let ibias_ua = 1e6*bavg
print idd_ua ibias_ua
.endc
""")
        found[code] = tuple(require(run(f"static_code{code}", deck), "idd_ua", "ibias_ua"))
    return found


def expand_includes(path, depth=0):
    """A bench file's text with its own project-relative .includes inlined (a command bench's decks run in
    $SIGNOFF_DIR, where the project's relative paths do not reach)."""
    if depth > 4:
        raise SimulationFailed(f"includes nested too deep at {path}")
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if m and not m.group(1).startswith("/"):
            out.append(f"* {line.strip()}")
            out.append(expand_includes(ROOT / m.group(1), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)
