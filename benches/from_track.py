"""Runs a bench of the hold configuration (cm_loop, dm_loop) from the state that the circuit reaches the hold from: track.

    python3 benches/from_track.py DECK PARAM=VALUE [PARAM=VALUE ...]
    python3 benches/from_track.py --newton DECK (no PARAM: run 1 is the deck's own circuit; ota_ac, and core_gain
                                                of signoff/core.toml)
    python3 benches/from_track.py --code N DECK ...   both runs with the trim pins at code N (0..15) instead of the
                                                nominal code: the deck's one '.param trim_code = {code_nom}' line
                                                (benches/include/trim_nominal.spice) becomes '.param trim_code = N'

In hold the sampler's top plates x float on Cs; a hold bench gives them only a huge DC path (1 GOhm to vicm), so
its .op is a high-gain, nearly floating problem. On the extracted core at ss_cold ngspice's Newton iteration, gmin
and source stepping all failed on it, and the transient op that ngspice then falls back to starts from whatever
the failed stepping left and cannot settle a 1 GOhm path in its 10 us: it left x's CM at 0.615-0.618 V, a state
that the circuit never has (design notes, issue 6, session 3). An .op in ngspice always starts anew (its first
iteration initialises the devices' junctions), so neither an earlier .op nor one with x clamped gives the next its
start.

This bench therefore solves in two runs of the same deck (its circuit, everything before '.control'):
1. the track state (the PARAM=VALUE given, e.g. trk=1): s_bp holds x at vicm and s_rst shorts the outputs, a state
   without a floating node that ngspice solves at every corner; every circuit node's voltage is kept;
2. the deck itself, with every one of those voltages as a .nodeset: Newton starts each case from the track state
   and converges on the case's own operating point (a .nodeset is released once the iteration has converged with
   it, so it moves no solution: the DC path still sets x). The deck's own guards (x's CM at vicm, the DC loop
   settled, the operating point unchanged by each .ac) judge the result; a figure is printed only from run 2.

ota_ac (no PARAM) has no floating node but a DC loop through 1 GOhm and 1 F; at ss_cold on the extracted core its
.op, too, reached only ngspice's transient fallback, which left that loop unsettled (the output difference -4.1 mV
where the loop holds it near zero; a scratch run of CI's deck, 2026-12-25). Run 2 then solves it by Newton.

With --newton, run 2 must converge by Newton at every .op: a log that shows ngspice's transient fallback there fails
the bench (ota_ac, whose deck has no guard of its own on the DC loop). cm_loop and dm_loop judge their operating point
with their own guards (x's CM at vicm, the DC loop settled, the .op unchanged by each .ac), which also hold where the
planted wrong-sign fault leaves Newton no solution and cm_loop must print its refusal (-180) rather than fail to run.
Run through signoff (a command bench): the corner's header ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST).
Exits non-zero, printing no figure, when either run fails.
"""
import re
import sys
from pathlib import Path

import core_devices
import macro

ROOT = Path(__file__).resolve().parents[1]
# ngspice's 'print all' after an .op: one 'name = value' line per vector; device-internal nodes and branch currents
# carry a '#', and are not circuit nodes.
_VALUE = re.compile(r"(?m)^([A-Za-z_][\w.]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
_FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


TRIM_CODE = re.compile(r"(?m)^\.param trim_code = \{code_nom\}\s*$")


def take_code(argv):
    """Removes '--code N' from argv; returns N (an int in 0..15) or None. Raises ValueError on a bad value."""
    if "--code" not in argv:
        return None
    i = argv.index("--code")
    if i + 1 >= len(argv):
        raise ValueError("--code needs a value")
    value = argv[i + 1]
    del argv[i:i + 2]
    if not re.fullmatch(r"[0-9]+", value) or not 0 <= int(value) <= 15:
        raise ValueError(f"--code takes a trim code 0..15, not {value!r}")
    return int(value)


def set_code(circuit, code):
    """The circuit with its trim pins at code: the one trim_code line replaced. Raises SimulationFailed if the
    circuit has not exactly one such line (a deck that does not include benches/include/trim_nominal.spice)."""
    if code is None:
        return circuit
    circuit, count = TRIM_CODE.subn(f".param trim_code = {code}", circuit)
    if count != 1:
        raise macro.SimulationFailed(f"--code {code}: the deck has {count} '.param trim_code = {{code_nom}}' lines, "
                                     "not one (it must include benches/include/trim_nominal.spice)")
    return circuit


def main():
    newton = "--newton" in sys.argv[1:]
    if newton:
        sys.argv.remove("--newton")
    try:
        code = take_code(sys.argv)
    except ValueError as err:
        print(f"from_track: {err}", file=sys.stderr)
        return 2
    if len(sys.argv) < 2 or not all("=" in a for a in sys.argv[2:]):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        deck = ROOT / sys.argv[1]
        name = deck.stem
        folder = Path(macro.env("SIGNOFF_DIR"))
        netlist = macro.env("SIGNOFF_NETLIST")
        title, circuit, control = macro.split_deck(deck)
        circuit = set_code(circuit, code)
        cells = core_devices.subckts(Path(netlist).read_text())
        if "ota" not in cells and "cmfb" not in cells:
            # the extracted core is flat: an inner net that the deck probes as in the schematic, xdut.x1.tail, is
            # xdut.x1_tail there (signoff renames a deck bench's probes so; a command bench does it itself)
            circuit, control = (re.sub(r"\bxdut\.(x[12])\.(\w+)", r"xdut.\1_\2", part) for part in (circuit, control))
        head = f"{title}\n" + macro.header() + f".include {netlist}\n" + circuit
        # run 1: the track state
        track = "\n".join(f"alterparam {a.split('=', 1)[0].strip()} = {a.split('=', 1)[1].strip()}"
                          for a in sys.argv[2:])
        start_out = folder / f"{name}_track_op.txt"
        if start_out.exists():
            start_out.unlink()
        macro.run(f"{name}_track", head + f"""
.control
set num_threads=1
{track}
reset
save all
op
print all > {start_out.name}
.endc
.end
""")
        if not start_out.exists():
            raise macro.SimulationFailed(f"the track run wrote no operating point ({start_out})")
        nodes = [(n, v) for n, v in _VALUE.findall(start_out.read_text()) if "#" not in n]
        if len(nodes) < 10:
            raise macro.SimulationFailed(f"the track run's operating point has {len(nodes)} nodes")
        start = folder / f"{name}_track_nodeset.spice"
        start.write_text(f"* every circuit node of {name}'s track state ({' '.join(sys.argv[2:])}), written by "
                         "benches/from_track.py\n" + "".join(f".nodeset v({n})={v}\n" for n, v in nodes))
        # run 2: the deck, each case started from the track state
        macro.run(name, head + f".include {start}\n" + control)
        log = (folder / f"{name}.log").read_text()
        if newton and "Transient op started" in log:
            raise macro.SimulationFailed(f"an operating point of {name}'s own run reached only ngspice's transient "
                                         "fallback, although it started from every node of run 1")
        for line in log.splitlines():
            if _FIGURE.match(line) or line.startswith(f"{name}:"):
                print(line.strip())
        return 0
    except macro.SimulationFailed as err:
        print(f"{Path(sys.argv[1]).stem}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
