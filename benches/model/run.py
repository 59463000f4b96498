#!/usr/bin/env python3
"""Model bench: block runs at the corner, the fit of the real-number model, and its figures."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "model"
TESTBENCH = BENCH / "tb_model.sv"
MODEL = ROOT / "model" / "thermo_model.sv"

spec = importlib.util.spec_from_file_location("allan", ROOT / "benches" / "allan.py")
allan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(allan)

CURRENT_TEMPS = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
DEAD_TEMPS = (-40.0, 27.0, 85.0)
WINDOW_S = 2**16 / 16e6
CONVERSIONS = 200

# Bias drop across the resistor, as in the noise bench
VR_RANGE_MV = allan.VR_RANGE_MV
STARTUP_OFF_MV = allan.STARTUP_OFF_MV

# ngspice log lines that void a run
SPICE_ERRORS = re.compile(r"error|failed!|out of range|singular|timestep too small|no such vector", re.IGNORECASE)
# ... apart from these notes of a converged operating point
SPICE_NOTES = re.compile(r"gmin stepping failed|source stepping failed", re.IGNORECASE)

# curvature of the conversion, in the two-point trim at 27 C
TRIM_LOW_C, TRIM_HIGH_C = -40.0, 85.0


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks

def expand(path, root=ROOT, depth=0):
    """Deck text with every `.include $ROOT/...` inlined, as signoff does for its own decks."""
    if depth > 4:
        raise BenchError(f"{path}: includes nest too deep")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = []
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*\.include\s+\$ROOT/(\S+)\s*", line, re.IGNORECASE)
        if match:
            lines.append(expand(root / match[1], root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def core_is_flat(netlist):
    """True when the netlist's core is an extraction: it calls none of the blocks as subcircuits."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"^\.subckt\s+core\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit core")
    calls = [line.split()[-1].lower() for line in match[1].split("\n")
             if line.strip().lower().startswith("x") and "=" not in line.split()[-1]]
    return not any(call in ("bias", "mirror", "osc") for call in calls)


def flat_probes(text):
    """Probes into the core as the extraction names them: xcore.xbias.vr becomes xcore.xbias_vr."""
    return re.sub(r"\bxcore\.((?:\w+\.)+\w+)", lambda m: "xcore." + m[1].replace(".", "_"), text,
                  flags=re.IGNORECASE)


def compose(deck, header, netlist, params=None):
    """A runnable deck: the bench's title, the corner's header and netlist, parameters, the body.

    signoff renames the probes of its own decks into an extracted core, and this does the same.
    """
    text = expand(deck)
    if core_is_flat(netlist):
        text = flat_probes(text)
    body = text.split("\n")
    title, rest = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    return "\n".join(lines + rest) + "\n"


def run_spice(folder, name, text):
    """Runs one deck in its own folder and returns that folder. Any error in the log fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    check_log(log, name)
    return folder


def check_log(log, name):
    for line in log.split("\n"):
        if SPICE_ERRORS.search(line) and not SPICE_NOTES.search(line):
            raise BenchError(f"{name}: ngspice reported '{line.strip()}'")


def read_records(path, names, count):
    """Records of `print a b c >> file` lines: each holds every name once, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = []
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: unreadable line {line.strip()!r}")
        try:
            values.append((match[1].lower(), float(match[2])))
        except ValueError:
            raise BenchError(f"{path}: {match[1]} is not a number") from None
    if len(values) != len(names) * count:
        raise BenchError(f"{path}: {len(values)} values, expected {count} records of {len(names)}")
    records = []
    for start in range(0, len(values), len(names)):
        chunk = values[start:start + len(names)]
        if [name for name, _ in chunk] != list(names):
            raise BenchError(f"{path}: record {start // len(names) + 1} holds {[name for name, _ in chunk]}")
        record = dict(chunk)
        if not all(math.isfinite(value) for value in record.values()):
            raise BenchError(f"{path}: a value is NaN or infinite")
        records.append(record)
    return records


def check_temps(records, temps, path):
    found = tuple(round(record["temp_c"], 3) for record in records)
    if found != tuple(temps):
        raise BenchError(f"{path}: temperatures {found}, expected {tuple(temps)}")


# ---------------------------------------------------------------- fits

def quadratic_about_27(temps, values):
    """(v27, a, b) with v(T) = v27 (1 + a (T - 27) + b (T - 27)^2), least squares."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(temps) < 3:
        raise BenchError("a quadratic needs three points or more")
    c2, c1, c0 = np.polyfit(temps - 27.0, values, 2)
    if not c0 > 0:
        raise BenchError(f"the fitted value at 27 C is {c0:g}, not positive")
    return float(c0), float(c1 / c0), float(c2 / c0)


def quadratic_value(fit, temp_c):
    v27, linear, quadratic = fit
    dt = temp_c - 27.0
    return v27 * (1.0 + linear * dt + quadratic * dt * dt)


def fit_model(current, dead, sigma_y):
    """Model parameters from the block runs.

    current: records of temp_c and iramp_ua. dead: records of temp_c, force_ua, period_ns, ramp_ns, vref_v.
    C VREF is the forced current times the ramp time, averaged over the three temperatures. Q_dead is
    what each period needs beyond it, so it also carries the ramp slope's small drift with temperature
    (about 1% from -40 to 85 C at tt), and the model meets the forced oscillator at all three.
    """
    current_fit = quadratic_about_27([r["temp_c"] for r in current], [r["iramp_ua"] * 1e-6 for r in current])
    ramp_charges, period_charges, vrefs = [], [], []
    for record in dead:
        force = record["force_ua"] * 1e-6
        if not force > 0 or not record["period_ns"] > record["ramp_ns"] > 0:
            raise BenchError(f"dead-time run at {record['temp_c']:g} C: period {record['period_ns']:g} ns, "
                             f"ramp {record['ramp_ns']:g} ns")
        ramp_charges.append(force * record["ramp_ns"] * 1e-9)
        period_charges.append(force * record["period_ns"] * 1e-9)
        vrefs.append(record["vref_v"])
    vref = float(np.mean(vrefs))
    ramp_charge = float(np.mean(ramp_charges))
    dead_fit = quadratic_about_27([r["temp_c"] for r in dead], [q - ramp_charge for q in period_charges])
    if not sigma_y >= 0:
        raise BenchError(f"Allan deviation {sigma_y:g}")
    return {
        "CURRENT_27": current_fit[0],
        "CURRENT_LINEAR": current_fit[1],
        "CURRENT_QUADRATIC": current_fit[2],
        "RAMP_CAPACITANCE": ramp_charge / vref,
        "DEAD_CHARGE_27": dead_fit[0],
        "DEAD_LINEAR": dead_fit[1],
        "DEAD_QUADRATIC": dead_fit[2],
        "ALLAN_DEVIATION": sigma_y,
    }, vref


# ---------------------------------------------------------------- figures

def chord_slope(freq_low, freq_mid, freq_high):
    """(f(85) - f(-40)) / (125 f(27)), per C."""
    slope = (freq_high - freq_low) / ((TRIM_HIGH_C - TRIM_LOW_C) * freq_mid)
    if not slope > 0:
        raise BenchError(f"the frequency does not rise with temperature ({freq_low:g}, {freq_mid:g}, {freq_high:g} Hz)")
    return slope


def trimmed_temperature(freq_low, freq, freq_high, curvature):
    """The conversion of the specification: two-point trim at -40 and 85 C, then the curvature."""
    t_lin = TRIM_LOW_C + (TRIM_HIGH_C - TRIM_LOW_C) * (freq - freq_low) / (freq_high - freq_low)
    return t_lin + curvature * (t_lin - TRIM_LOW_C) * (t_lin - TRIM_HIGH_C)


def relative_error_pct(value, reference):
    if not reference > 0:
        raise BenchError(f"reference value {reference:g}")
    return 100.0 * abs(value - reference) / reference


def read_model_output(text, conversions, sweep_steps, sweep_conversions):
    """Frequencies, counts and the quantization sweep that tb_model printed."""
    freqs, counts, sweep, swept = {}, [], {}, {}
    ended = False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "frequency" and len(words) == 3:
                freqs[round(float(words[1]), 3)] = float(words[2])
            elif words[0] == "count" and len(words) == 3:
                counts.append(int(words[2]))
            elif words[0] == "sweep" and len(words) == 4:
                sweep[int(words[1])] = float(words[3])
            elif words[0] == "swept" and len(words) == 4:
                swept.setdefault(int(words[1]), []).append(int(words[3]))
            elif words[0] == "end" and len(words) == 1:
                ended = True
            elif words[0].startswith("ERROR"):
                raise BenchError(f"model: {line.strip()}")
        except ValueError:
            raise BenchError(f"model: unreadable line {line.strip()!r}") from None
    if not ended:
        raise BenchError("model: the testbench did not reach its end")
    if len(counts) != conversions:
        raise BenchError(f"model: {len(counts)} conversions, expected {conversions}")
    if sorted(sweep) != list(range(sweep_steps)) or any(len(swept.get(s, [])) != sweep_conversions for s in sweep):
        raise BenchError("model: the quantization sweep is incomplete")
    return freqs, counts, sweep, swept


def conversion_noise_c(counts, freq, local_slope, window=WINDOW_S):
    """rms error in C of conversions against the count that the frequency gives, through the local slope."""
    expected = freq * window
    if not expected > 0 or not local_slope > 0:
        raise BenchError(f"expected count {expected:g}, local slope {local_slope:g}")
    errors = (np.asarray(counts, float) - expected) / (expected * local_slope)
    return float(np.sqrt(np.mean(errors**2)))


def quantization_rms(sweep, swept, window=WINDOW_S):
    """rms count error of each step of the sweep, without noise."""
    return [float(np.sqrt(np.mean((np.asarray(swept[s], float) - sweep[s] * window) ** 2))) for s in sorted(sweep)]


# ---------------------------------------------------------------- the bench

def run_model(folder, params, corner_temp, vref, seed, sweep_steps=10, sweep_conversions=20):
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_model"
    options = [f"-Ptb_model.{name}={value:.12g}" for name, value in params.items()]
    options += [f"-Ptb_model.CORNER_TEMP_C={corner_temp:.6g}", f"-Ptb_model.VREF_V={vref:.9g}",
                f"-Ptb_model.CONVERSIONS={CONVERSIONS}", f"-Ptb_model.SWEEP_STEPS={sweep_steps}",
                f"-Ptb_model.SWEEP_CONVERSIONS={sweep_conversions}", f"-Ptb_model.SEED={seed}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL.parent), "-o", str(image), *options,
                               str(TESTBENCH), str(MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"model: iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model: vvp exited with {result.returncode}, see {folder / 'tb_model.log'}")
    return read_model_output(result.stdout, CONVERSIONS, sweep_steps, sweep_conversions)


def read_curvature():
    text = (ROOT / "benches" / "curvature.txt").read_text()
    match = re.search(r"^c\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("benches/curvature.txt: no value of c")
    return float(match[1])


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_temp = float(environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # ramp current at seven temperatures
    run = run_spice(folder, "current", compose(BENCH / "current.sp", header, netlist))
    current = read_records(run / "current.txt",
                           ("temp_c", "iramp_ua", "vr_mv", "startup_vgs_mv", "vbp_v", "vbpc_v", "vn_v"),
                           len(CURRENT_TEMPS))
    check_temps(current, CURRENT_TEMPS, "current.txt")
    for record in current:
        allan.check_bias(record["vr_mv"], f"current.txt at {record['temp_c']:g} C")
        if record["startup_vgs_mv"] >= STARTUP_OFF_MV:
            raise BenchError(f"current.txt at {record['temp_c']:g} C: the start-up device is on")
    current_fit = quadratic_about_27([r["temp_c"] for r in current], [r["iramp_ua"] * 1e-6 for r in current])

    # dead time, each temperature at its own ramp current
    forced = {name: quadratic_value(current_fit, temp) for name, temp in
              zip(("iforce_low", "iforce_mid", "iforce_high"), DEAD_TEMPS)}
    run = run_spice(folder, "deadtime", compose(BENCH / "deadtime.sp", header, netlist, forced))
    dead = read_records(run / "deadtime.txt", ("temp_c", "force_ua", "period_ns", "ramp_ns", "vref_v"),
                        len(DEAD_TEMPS))
    check_temps(dead, DEAD_TEMPS, "deadtime.txt")

    # Allan deviation from the noise bench's own deck, in a folder of its own
    run = run_spice(folder, "noise", compose(ROOT / "benches" / "noise.sp", header, netlist))
    figures = dict(allan.measure(run))
    sigma_y = figures["sigma_y"]

    params, vref = fit_model(current, dead, sigma_y)

    # whole transistor oscillator
    run = run_spice(folder, "osc", compose(BENCH / "osc.sp", header, netlist))
    osc = read_records(run / "osc.txt", ("temp_c", "freq_mhz"), len(DEAD_TEMPS))
    check_temps(osc, DEAD_TEMPS, "osc.txt")
    transistor = [record["freq_mhz"] * 1e6 for record in osc]

    # the model
    freqs, counts, sweep, swept = run_model(folder, params, corner_temp, vref, seed)
    try:
        model = [freqs[temp] for temp in DEAD_TEMPS]
        low, high = freqs[round(corner_temp - 5, 3)], freqs[round(corner_temp + 5, 3)]
    except KeyError as missing:
        raise BenchError(f"model: no frequency at {missing} C") from None
    local_slope = allan.fractional_slope(low, high, corner_temp - 5, corner_temp + 5)
    corner_freq = (low + high) / 2

    slope_model = chord_slope(*model)
    slope_transistor = chord_slope(*transistor)
    curvature = read_curvature()
    quantization = quantization_rms(sweep, swept)

    printed = [
        ("f27_error_pct", relative_error_pct(model[1], transistor[1])),
        ("noise_c_rms", conversion_noise_c(counts, corner_freq, local_slope)),
        ("slope_error_pct", relative_error_pct(slope_model, slope_transistor)),
        ("f27_model_mhz", model[1] / 1e6),
        ("f27_transistor_mhz", transistor[1] / 1e6),
        ("f_low_error_pct", relative_error_pct(model[0], transistor[0])),
        ("f_high_error_pct", relative_error_pct(model[2], transistor[2])),
        ("slope_model_pct_per_c", 100 * slope_model),
        ("slope_transistor_pct_per_c", 100 * slope_transistor),
        ("trimmed_27_model_c", trimmed_temperature(*model, curvature)),
        ("trimmed_27_transistor_c", trimmed_temperature(*transistor, curvature)),
        ("sigma_y", sigma_y),
        ("analog_noise_c_rms", sigma_y / local_slope),
        ("quantization_rms_counts_max", max(quantization)),
        ("quantization_rms_counts_mean", float(np.mean(quantization))),
        ("current_27_ua", params["CURRENT_27"] * 1e6),
        ("ramp_capacitance_pf", params["RAMP_CAPACITANCE"] * 1e12),
        ("dead_charge_27_fc", params["DEAD_CHARGE_27"] * 1e15),
        ("dead_share_27_pct", 100 * params["DEAD_CHARGE_27"] /
         (params["DEAD_CHARGE_27"] + params["RAMP_CAPACITANCE"] * vref)),
    ]
    (folder / "model_params.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in params.items()) + f"VREF_V = {vref:.9g}\n")
    return printed


def main():
    try:
        printed = bench()
    except (BenchError, allan.BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("* model: parameters from block runs at this corner; noise from .noise, an estimate")
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
