#!/usr/bin/env python3
"""pulda model bench: the real-number model fitted to this corner's transistors, and run."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
CLOCK_PERIOD_NS = 4.0
TONE_HZ = 5e9
COMPRESS_STEP_NS = 3.0
FINE_STEP_PS = 1
COARSE_STEP_PS = 20
BURSTS = 200
BURST_SEED = 1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=os.environ["SIGNOFF_DIR"], env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{' '.join(command)} failed with {result.returncode}, see {log}:\n{tail}")
    return text


def spice(name, outputs):
    """Runs model/NAME.sp in the run folder and checks that it wrote its outputs."""
    work = os.environ["SIGNOFF_DIR"]
    shutil.copy(os.path.join(MODEL, name + ".sp"), work)
    for output in outputs:
        if os.path.exists(os.path.join(work, output)):
            os.remove(os.path.join(work, output))
    env = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2")
    text = run(["ngspice", "-b", name + ".sp"], os.path.join(work, name + ".log"), env)
    for marker in ("timestep too small", "simulation(s) aborted", "Error:"):
        if marker in text:
            raise BenchError(f"{name}.sp: '{marker}' in {name}.log")
    for output in outputs:
        if not os.path.exists(os.path.join(work, output)):
            raise BenchError(f"{name}.sp wrote no {output}")
    return text


def wrdata(path, signals):
    """Time and each signal of a wrdata file of `signals` vectors."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * signals or data.shape[0] < 100:
        raise BenchError(f"{path}: expected {signals} time/value pairs on at least 100 rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite values or time that does not increase")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(signals)]


def sequencer_counts():
    """The sequencer's settle and cascode counts, from its parameter defaults."""
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
        text = handle.read()
    counts = {}
    for name in ("SETTLE_CYCLES", "CASCODE_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise BenchError(f"no {name} in rtl/seq.sv")
        counts[name] = int(match.group(1))
    return counts


def compression(path):
    """Input and output peaks in each amplitude step, from its last two tone periods."""
    time, (out, inp) = wrdata(path, 2)
    steps = int(round(time[-1] * 1e9 / COMPRESS_STEP_NS))
    amp_in, amp_out = [], []
    for step in range(steps):
        stop = (step + 1) * COMPRESS_STEP_NS * 1e-9
        inside = (time >= stop - 2e-9) & (time <= stop)
        if np.count_nonzero(inside) < 50:
            raise BenchError(f"too few points in amplitude step {step + 1}")
        amp_in.append(np.ptp(inp[inside]) / 2)
        amp_out.append(np.ptp(out[inside]) / 2)
    return np.array(amp_in), np.array(amp_out)


def tone_envelope(time, value, start, stop, step=10e-12):
    """Tone amplitude in a sliding window of one period, with a straight line taken out
    first because the output's DC level moves as the cells turn on. Each amplitude is
    given at the end of its window."""
    period = 1.0 / TONE_HZ
    ends = np.arange(start + period, stop, step)
    amplitudes = []
    for end in ends:
        grid = np.linspace(end - period, end, 41)
        basis = np.column_stack([np.ones_like(grid), grid - end, np.sin(2 * np.pi * TONE_HZ * grid),
                                 np.cos(2 * np.pi * TONE_HZ * grid)])
        coefficients = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)[0]
        amplitudes.append(np.hypot(coefficients[2], coefficients[3]))
    return ends, np.array(amplitudes)


def wake_settle(path, logic_high):
    """Time from the clamp's release to the tone within 1 dB of its final amplitude."""
    time, (out, clamp) = wrdata(path, 2)
    level = 0.5 * logic_high
    falls = np.flatnonzero((clamp[:-1] >= level) & (clamp[1:] < level))
    if falls.size != 1:
        raise BenchError(f"{path}: the clamp releases {falls.size} times, once expected")
    index = falls[0]
    release = time[index] + (level - clamp[index]) / (clamp[index + 1] - clamp[index]) * (time[index + 1] - time[index])

    ends, amplitude = tone_envelope(time, out, release - 1e-9, time[-1])
    final = amplitude[ends >= time[-1] - 2e-9].mean()
    before = amplitude[ends < release].max()
    if not final > 10 * before:
        raise BenchError(f"{path}: no tone after the release ({final:.3g} V against {before:.3g} V before)")
    outside = np.flatnonzero(np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / final)) > 1.0)
    if outside.size == 0 or ends[outside[-1]] < release:
        raise BenchError(f"{path}: the tone is within 1 dB before the clamp releases")
    if ends[outside[-1]] > time[-1] - 3e-9:
        raise BenchError(f"{path}: the tone is not settled by the end of the run")
    return (ends[outside[-1]] - release) * 1e9


def write_params(path, parameters, corner, vdd, temp):
    sample = os.environ.get("SIGNOFF_SEED", "")
    where = f"{corner} ({vdd} V, {temp} C)" + (f", mismatch seed {sample}" if sample else "")
    lines = [f"// generated by model/run.py from transistor runs at {where}; do not edit\n"]
    for name, value in parameters.items():
        lines.append(f"`define PULDA_{name} {value:.6g}\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


def main():
    work = setting("SIGNOFF_DIR")
    setting("SIGNOFF_HEADER")
    setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = setting("SIGNOFF_VDD")
    temp = setting("SIGNOFF_TEMP")
    vdd_core = float(setting("SIGNOFF_VDD_CORE"))
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    pdk_root = setting("PDK_ROOT")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), work)

    # transistor runs
    counts = sequencer_counts()
    with open(os.path.join(work, "seq_timing.inc"), "w") as handle:
        handle.write(f".param clock_period = {CLOCK_PERIOD_NS}n\n")
        handle.write(f".param settle_cycles = {counts['SETTLE_CYCLES']}\n")
        handle.write(f".param cascode_cycles = {counts['CASCODE_CYCLES']}\n")

    ac = figures(spice("ac", ["s21.txt"]))
    for name in ("s21_1g_db", "out_drop_v"):
        if name not in ac:
            raise BenchError(f"ac.sp printed no {name}")
    if ac["s21_1g_db"] < -900:
        raise BenchError("ac.sp: S21 at 1 GHz was not measured")
    spice("compress", ["compress.txt"])
    spice("wake", ["wake.txt"])

    # fits
    try:
        two_pole = fit.fit_two_pole(*fit.read_s21(os.path.join(work, "s21.txt")))
        amp_in, amp_out = compression(os.path.join(work, "compress.txt"))
        limit = fit.fit_limit(amp_in, amp_out, two_pole.gain_db)
    except fit.FitError as error:
        raise BenchError(str(error)) from error
    settle = wake_settle(os.path.join(work, "wake.txt"), vdd_core)

    parameters = {
        "GAIN_DB": two_pole.gain_db,
        "FN_GHZ": two_pole.fn_hz / 1e9,
        "ZETA": two_pole.zeta,
        "OUT_LIMIT_V": limit,
        "OUT_DROP_V": ac["out_drop_v"],
        "WAKE_SETTLE_NS": settle,
    }
    write_params(os.path.join(work, "pulda_params.svh"), parameters, corner, vdd, temp)

    # model runs, compiled against this corner's parameters
    sources = [os.path.join(MODEL, "pulda.sv"), os.path.join(ROOT, "rtl", "seq.sv"), os.path.join(MODEL, "tb_model.sv")]
    for name, step in (("tb_fine", FINE_STEP_PS), ("tb_coarse", COARSE_STEP_PS)):
        run(["iverilog", "-g2012", "-I", work, "-o", name, f"-Ptb_model.STEP_PS={step}", *sources],
            os.path.join(work, name + ".compile.log"))

    fine = run(["vvp", "-n", "tb_fine", "+s21", "+eye=eye_prbs15.txt"], os.path.join(work, "tb_fine.log"))
    coarse = run(["vvp", "-n", "tb_coarse", f"+bursts={BURSTS}", f"+seed={BURST_SEED}"],
                 os.path.join(work, "tb_coarse.log"))

    seen = re.search(r"^model (.*)$", fine, re.MULTILINE)
    if not seen:
        raise BenchError("the model testbench printed no parameters")
    for name, value in re.findall(r"(\w+) = (\S+)", seen.group(1)):
        if name not in parameters or abs(float(value) - float(f"{parameters[name]:.6g}")) > 1e-9 * max(1.0, abs(float(value))):
            raise BenchError(f"the model compiled with {name} = {value}, not this corner's parameter")

    model = figures(fine)
    model.update(figures(coarse))
    for name in ("s21_model_db", "eye_skip_s", "burst_count", "burst_rewakes", "burst_latest_ns", "burst_failures"):
        if name not in model:
            raise BenchError(f"the model testbench printed no {name}")
    if model["burst_count"] != BURSTS or not 0 < model["burst_rewakes"] < BURSTS:
        raise BenchError(f"{model['burst_count']:g} bursts, {model['burst_rewakes']:g} of them during the power-down count")

    # one thread for NumPy, as for ngspice
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    eye = figures(run([sys.executable, os.path.join(ROOT, "tools", "eye.py"), "eye_prbs15.txt", "--ui", "25e-12",
                       "--skip", f"{model['eye_skip_s']:.6e}", "--name", "eye_prbs15_v"],
                      os.path.join(work, "eye.log"), env))
    if "eye_prbs15_v" not in eye:
        raise BenchError("tools/eye.py printed no eye_prbs15_v")

    print(f"gain_db = {two_pole.gain_db:.4f}")
    print(f"fn_ghz = {two_pole.fn_hz / 1e9:.3f}")
    print(f"zeta = {two_pole.zeta:.4f}")
    print(f"peaking_db = {fit.peaking_db(two_pole.zeta):.3f}")
    print(f"fit_bw3db_ghz = {fit.bandwidth_hz(two_pole.fn_hz, two_pole.zeta) / 1e9:.2f}")
    print(f"out_limit_v = {limit:.4f}")
    print(f"out_drop_v = {ac['out_drop_v']:.4f}")
    print(f"wake_settle_ns = {settle:.3f}")
    print(f"s21_1g_db = {ac['s21_1g_db']:.4f}")
    print(f"s21_model_db = {model['s21_model_db']:.4f}")
    print(f"s21_error_db = {abs(model['s21_model_db'] - ac['s21_1g_db']):.4f}")
    print(f"eye_prbs15_v = {eye['eye_prbs15_v']:.4f}")
    print(f"burst_rewakes = {model['burst_rewakes']:.0f}")
    print(f"burst_latest_ns = {model['burst_latest_ns']:.2f}")
    print(f"burst_failures = {model['burst_failures']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
