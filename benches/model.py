#!/usr/bin/env python3
"""model: the behavioural model (model/railtrim_th.sv) against the transistors (row model_match).

1. Block runs on the transistors at the bench's corner (the whole macro, nominal code, the standard clock; run
   concurrently, one ngspice thread each). The model's parameters come from these runs only:
   - gain run: 5 levels over full scale (-0.3, -0.15, 0, 0.15, 0.3 V differential), each read 450 ns into its hold:
     GAIN = least-squares slope, the intercept (mV), and the held output CM - vocm at each level (CM_ERR = their mean);
   - dynamics run: three periods of the standard clock.
       period 1: a full-scale sample (+0.3 V), the large step: SLEW = the slope of the differential output between 20%
                 and 60% of its held value (the step from the reset output is slew-limited there);
       period 2: a small sample (+20 mV), the linear step: TAU = (t(80%) - t(30%)) / ln(0.7 / 0.2) of its held value,
                 a single pole's time constant read where the step is past the switch's first kick;
       period 3: period 1 again with vocm 20 mV higher: CM_DM_GAIN = the change of the held differential output per
                 volt of held output CM (what a CM error does to the differential);
     OFFSET = the gain run's intercept less CM_DM_GAIN * CM_ERR (the differential offset at zero CM error), so that
     the model's target G * v_held + OFFSET + CM_DM_GAIN * CM_ERR is the gain run's line.
   All are written to model_params.txt in the run folder.
2. The comparison, on function's 8-level sequence (benches/function.sp, nominal run: the same input PWL, clock and code):
   (a) the transistors (run concurrently with the block runs);
   (b) the model, compiled by Verilator (`ngspice vlnggen`, parameters as -G overrides) into the run folder and
       co-simulated through d_cosim: the input vd encoded into 24 bits by B-sources and adc bridges (1 uV per LSB,
       two's complement), the phases from the same clock through XSPICE gates that are phase_logic's equations
       (architecture, Timing: s_bp = trk & trk_e & !s_fl; s_in = (trk | trk_e | s_bp) & !s_fl;
       s_fl = hld & !(trk | trk_e) & !s_in), a 1 ns tick from a digital oscillator, and the 24 output bits decoded by
       dac bridges and one B-source (a weighted sum).
   err_mv = worst |model - transistors| of the held differential output 450 ns into hold, over the 8 levels;
   err_50ns_mv and err_200ns_mv the same 50 ns and 200 ns into hold (how well the pole and the slew follow, so that
   the dynamics are compared and not only the end point; figures, no row). Both runs write v(outd)
   (wave_transistors.txt, wave_model.txt in the run folder) for tools/plots.py (model-hold.png).
Prints every parameter (model.gain, model.offset_mv, model.tau_ns, model.slew_v_per_us, model.cm_err_mv,
model.cm_dm_gain, ...) and err_mv; exits non-zero, printing no err_mv, if any simulation or the build fails.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

ROOT = macro.ROOT
MODEL_SV = ROOT / "model" / "railtrim_th.sv"
# function's nominal run (benches/function.sp): 8 levels alternating in sign, changing 5 ns before each track.
LEVELS = [-0.3, 0.3, -0.214286, 0.214286, -0.128571, 0.128571, -0.042857, 0.042857]
GAIN_LEVELS = [-0.3, -0.15, 0.0, 0.15, 0.3]
LARGE, SMALL, VOCM_STEP = 0.3, 0.02, 0.02
READ_NS = 960  # hld rises at 510 ns of each period: 450 ns into hold
# 50 ns and 200 ns into hold: how well the model's pole and slew follow the transistors (printed, no row)
EARLY_NS = (560, 710)
# The standard clock (architecture, Timing), as benches/include/macro_env.spice has it at the sources.
CLOCK = """Vtrk trk 0 PULSE({vdd} 0 500n 1n 1n 499n 1u)
Vtrke trk_e 0 PULSE({vdd} 0 490n 1n 1n 509n 1u)
Vhld hld 0 PULSE(0 {vdd} 510n 1n 1n 479n 1u)"""


def levels_pwl(levels):
    """Levels held for one period each, changing 5 ns before each track phase (1 ns edges), as function.sp."""
    points = [f"0 {levels[0]}"]
    for i in range(1, len(levels)):
        t = i * 1000
        points.append(f"{t - 5}n {levels[i - 1]} {t - 4}n {levels[i]}")
    return "PWL(" + " ".join(points) + ")"


def code_nom():
    text = (ROOT / "benches" / "include" / "code_nom.spice").read_text()
    m = re.search(r"(?m)^\.param\s+code_nom\s*=\s*(\d+)", text)
    if not m:
        raise macro.SimulationFailed("benches/include/code_nom.spice states no code_nom")
    return int(m.group(1))


def transistor_deck(levels, extra_meas, vocm_pwl=None, stop_us=None, early=False, wave=None):
    """The whole macro (nominal code) on the given levels; reads the held differential output (ho<i>) and the held
    output CM against the corner's vocm (hc<i>, V) 450 ns into each hold; with early, the differential output 50 ns
    into each hold too (he<i>); with wave, writes v(outd) to that file (wrdata) for a plot."""
    n = len(levels)
    meas = "\n".join(f"meas tran ho{i} FIND v(outd) AT={i * 1000 + READ_NS}n\n"
                     f"meas tran hc{i} FIND v(outc) AT={i * 1000 + READ_NS}n" for i in range(n))
    prints = "print " + " ".join(f"ho{i} hc{i}" for i in range(n))
    if early:
        meas += "\n" + "\n".join(f"meas tran he{j}_{i} FIND v(outd) AT={i * 1000 + t}n"
                                   for j, t in enumerate(EARLY_NS) for i in range(n))
        prints += "".join("\nprint " + " ".join(f"he{j}_{i}" for i in range(n)) for j in range(len(EARLY_NS)))
    if wave:
        prints += f"\nset wr_singlescale\nwrdata {wave} v(outd)"
    deck = macro.header() + macro.macro(CLOCK, levels_pwl(levels), code_nom(), f"""
Boc outc 0 V = (v(outp) + v(outn))/2 - {{vocm}}
.save v(outd) v(outc)
.control
set num_threads=1
tran 2n {stop_us or n}u
{meas}
{extra_meas}
{prints}
.endc
""")
    if vocm_pwl is not None:
        deck, count = re.subn(r"(?m)^Vocm vocm_src 0 \{vocm\}$", f"Vocm vocm_src 0 {vocm_pwl}", deck)
        if count != 1:
            raise macro.SimulationFailed("the macro deck has no single 'Vocm vocm_src 0 {vocm}' line to step")
    return deck


def held(values, n):
    return [macro.require(values, f"ho{i}", f"hc{i}") for i in range(n)]


def gain_run():
    values = macro.run("model_gain", transistor_deck(GAIN_LEVELS, ""))
    return held(values, len(GAIN_LEVELS))


def dynamics_run():
    """Periods: large step, small step, large step with vocm + 20 mV (stepped 5 ns before period 3's track)."""
    levels = [LARGE, SMALL, LARGE]
    # The step's held value vf is read 450 ns into each hold; the crossings are searched from hld's rise.
    extra = f"""
let vf1 = ho0
let v20 = 0.2*vf1
let v60 = 0.6*vf1
meas tran t20 WHEN v(outd)=$&v20 RISE=1 FROM=510n TO=960n
meas tran t60 WHEN v(outd)=$&v60 RISE=1 FROM=510n TO=960n
let vf2 = ho1
let v30 = 0.3*vf2
let v80 = 0.8*vf2
meas tran t30 WHEN v(outd)=$&v30 RISE=1 FROM=1510n TO=1960n
meas tran t80 WHEN v(outd)=$&v80 RISE=1 FROM=1510n TO=1960n
let slew_v_per_us = 0.4*vf1/(t60 - t20)/1e6
let tau_ns = (t80 - t30)/ln(0.7/0.2)*1e9
let t20_ns = t20*1e9
let t60_ns = t60*1e9
let t30_ns = t30*1e9
let t80_ns = t80*1e9
print slew_v_per_us tau_ns t20_ns t60_ns t30_ns t80_ns
"""
    vocm_pwl = f"PWL(0 {{vocm}} 1995n {{vocm}} 1996n {{vocm+{VOCM_STEP}}})"
    deck = transistor_deck(levels, extra, vocm_pwl=vocm_pwl)
    values = macro.run("model_dynamics", deck)
    return held(values, 3), dict(zip(("slew_v_per_us", "tau_ns", "t20_ns", "t60_ns", "t30_ns", "t80_ns"),
                                     macro.require(values, "slew_v_per_us", "tau_ns", "t20_ns", "t60_ns",
                                                   "t30_ns", "t80_ns")))


def sequence_run():
    values = macro.run("model_transistors", transistor_deck(LEVELS, "", early=True, wave="wave_transistors.txt"))
    return held(values, len(LEVELS)), [macro.require(values, *(f"he{j}_{i}" for i in range(len(LEVELS))))
                                       for j in range(len(EARLY_NS))]


def parameters(gain_pts, dyn_pts, dyn):
    x = GAIN_LEVELS
    y = [p[0] for p in gain_pts]
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)
    intercept = my - slope * mx
    cm_err = sum(p[1] for p in gain_pts) / n
    # Period 3 against period 1: the same sample, the held CM moved by the vocm step (held CM = vocm + hc).
    (d1, c1), _, (d3, c3) = dyn_pts
    dcm = (VOCM_STEP + c3) - c1
    if abs(dcm) < 1e-3:
        raise macro.SimulationFailed(f"the vocm step moved the held CM by only {dcm * 1e3:.4f} mV")
    cm_dm_gain = (d3 - d1) / dcm
    return {
        "gain": slope,
        "intercept_mv": intercept * 1e3,
        "offset_mv": (intercept - cm_dm_gain * cm_err) * 1e3,
        "tau_ns": dyn["tau_ns"],
        "slew_v_per_us": dyn["slew_v_per_us"],
        "cm_err_mv": cm_err * 1e3,
        "cm_dm_gain": cm_dm_gain,
        "cm_err_zero_mv": gain_pts[2][1] * 1e3,
        "cm_err_fs_mv": max(abs(gain_pts[0][1]), abs(gain_pts[-1][1])) * 1e3,
        "gain_fit_resid_mv": max(abs(b - (slope * a + intercept)) for a, b in zip(x, y)) * 1e3,
    }


# Verilator -G overrides of the model's parameters (model/railtrim_th.sv), from the block runs.
G_NAMES = {"gain": "GAIN", "offset_mv": "OFFSET_MV", "tau_ns": "TAU_NS", "slew_v_per_us": "SLEW_V_PER_US",
           "cm_err_mv": "CM_ERR_MV", "cm_dm_gain": "CM_DM_GAIN"}


def build_model(params, folder):
    """Compiles the model with Verilator through ngspice's vlnggen into folder/railtrim_th.so."""
    if shutil.which("verilator") is None:
        raise macro.SimulationFailed("verilator is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    # vlnggen names its library after a source ending in .v; -sv parses it as SystemVerilog.
    shutil.copyfile(MODEL_SV, folder / "railtrim_th.v")
    args = [f"-G{G_NAMES[k]}={params[k]:.12g}" for k in G_NAMES]
    done = subprocess.run(["ngspice", "vlnggen", "--", "-sv", *args, "railtrim_th.v"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    so = folder / "railtrim_th.so"
    if done.returncode != 0 or not so.exists() or re.search(r"(?m)^%Error", done.stdout + done.stderr):
        raise macro.SimulationFailed(f"the model's Verilator build failed (see {folder / 'vlnggen.log'})")
    return so


def model_deck(so, levels):
    """The model alone in ngspice through d_cosim, on the given levels and the standard clock."""
    n = len(levels)
    # vin code: round(vd * 1e6), two's complement in 24 bits; bit k read half an LSB above the integer code, so
    # that no rounding of the B-source's arithmetic moves a bit.
    code = "(floor(v(vd)*1e6 + 0.5) + (v(vd) < 0 ? 16777216 : 0) + 0.5)"
    bits = "\n".join(f"Bvb{k} vb{k} 0 V = floor({code}/{2 ** k}) - 2*floor({code}/{2 ** (k + 1)})"
                     for k in range(24))
    vin_a = " ".join(f"vb{k}" for k in range(23, -1, -1))
    vin_d = " ".join(f"db{k}" for k in range(23, -1, -1))
    out_d = " ".join(f"q{k}" for k in range(23, -1, -1))
    out_a = " ".join(f"aq{k}" for k in range(23, -1, -1))
    weights = " + ".join(f"v(aq{k})*{2 ** k}" for k in range(23)) + f" - v(aq23)*{2 ** 23}"
    meas = "\n".join(f"meas tran mo{i} FIND v(outd) AT={i * 1000 + READ_NS}n\n"
                     + "\n".join(f"meas tran me{j}_{i} FIND v(outd) AT={i * 1000 + t}n"
                                  for j, t in enumerate(EARLY_NS)) for i in range(n))
    return f"""model: railtrim_th through d_cosim (Verilator), function's sequence
.param vdd = 1
Vd vd 0 {levels_pwl(levels)}
{bits}
{CLOCK}
* Bridges and gates with the delays meant: 10 ps bridges; 1 ns gates (the order of phase_logic's feedback).
Ain [{vin_a} trk trk_e hld] [{vin_d} dtrk dtrke dhld] abr
.model abr adc_bridge in_low=0.4 in_high=0.6 rise_delay=1e-11 fall_delay=1e-11
* phase_logic's equations (architecture, Timing), closed through their own outputs.
Abp [dtrk dtrke ~s_fl] s_bp and3
Atk [dtrk dtrke s_bp] trk_any or3
Ain2 [trk_any ~s_fl] s_in and2
Atr [dtrk dtrke] tr_any or2
Afl [dhld ~tr_any ~s_in] s_fl and3
.model and3 d_and rise_delay=1e-9 fall_delay=1e-9
.model and2 d_and rise_delay=1e-9 fall_delay=1e-9
.model or3 d_or rise_delay=1e-9 fall_delay=1e-9
.model or2 d_or rise_delay=1e-9 fall_delay=1e-9
* The model's tick: 1 GHz from a digital oscillator (its control input at 0 V).
Vosc osc_ctl 0 0
Aosc osc_ctl tick tick1g
.model tick1g d_osc cntl_array=[-1 1] freq_array=[1e9 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-11 fall_delay=1e-11
Adut [tick s_fl s_in s_bp {vin_d}] [{out_d}] railtrim_model
.model railtrim_model d_cosim simulation="{so}" delay=1e-11
Aout [{out_d}] [{out_a}] dbr
.model dbr dac_bridge out_low=0 out_high=1 t_rise=1e-11 t_fall=1e-11
Bod outd 0 V = 1e-6*({weights})
.save v(outd)
.control
set num_threads=1
tran 1n {n}u
{meas}
print {' '.join(f'mo{i}' for i in range(n))}
print {' '.join(f'me0_{i}' for i in range(n))}
print {' '.join(f'me1_{i}' for i in range(n))}
set wr_singlescale
wrdata wave_model.txt v(outd)
.endc
.end
"""


def main():
    try:
        folder = Path(macro.env("SIGNOFF_DIR"))
        # The transistor runs are independent: three processes, one thread each.
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = [pool.submit(gain_run), pool.submit(dynamics_run), pool.submit(sequence_run)]
            (gain_pts, (dyn_pts, dyn), (seq_pts, seq_early)) = [job.result() for job in jobs]
        params = parameters(gain_pts, dyn_pts, dyn)
        (folder / "model_params.txt").write_text(
            "# model/railtrim_th.sv parameters from the block runs of benches/model.py (gain run: model_gain.sp; "
            "dynamics run: model_dynamics.sp)\n"
            + f"# corner {os.environ.get('SIGNOFF_CORNER') or '?'}, "
            + f"mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none (no mismatch sample)'}\n"
            + "".join(f"{k} = {v:.9g}\n" for k, v in params.items()))
        so = build_model(params, folder / "model_build")
        values = macro.run("model_dcosim", model_deck(so, LEVELS))
        model_pts = macro.require(values, *(f"mo{i}" for i in range(len(LEVELS))))
        model_early = [macro.require(values, *(f"me{j}_{i}" for i in range(len(LEVELS))))
                       for j in range(len(EARLY_NS))]
    except macro.SimulationFailed as why:
        print(f"model bench: {why}", file=sys.stderr)
        return 1
    errs = [abs(m - t[0]) for m, t in zip(model_pts, seq_pts)]
    for i, (level, m, t) in enumerate(zip(LEVELS, model_pts, seq_pts)):
        print(f"# level {level:+.6f} V: transistors {t[0]:+.7f} V, model {m:+.7f} V, |diff| {errs[i] * 1e3:.4f} mV")
    for key, value in params.items():
        print(f"{key} = {value:.9g}")
    for key, value in dyn.items():
        if key not in params:
            print(f"{key} = {value:.6g}")
    for t, model_t, seq_t in zip(EARLY_NS, model_early, seq_early):
        print(f"err_{t - 510}ns_mv = {max(abs(m - x) for m, x in zip(model_t, seq_t)) * 1e3:.6g}")
    print(f"err_mv = {max(errs) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
