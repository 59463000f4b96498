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

sys.path.insert(0, str(BENCH))
import records as model_records  # noqa: E402

CURRENT_TEMPS = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
FIT_TEMPS = (-40.0, 27.0, 85.0)
CHECK_TEMPS = (0.0, 65.0)
# IFORCE runs: both at every temperature, the middle one at the fit's temperatures only
FORCED_UA = (1.0, 5.0)
MIDDLE_UA = 3.0
SUPPLY_LOW_V, SUPPLY_HIGH_V = 1.62, 1.98
WINDOW_S = 2**16 / 16e6
SHORT_WINDOW_S = 2**8 / 16e6
CONVERSIONS = 200

# the model's t_dead = Q_dead / I_VBP + t0 + t_1uA sqrt(1 uA / I_VBP)
DELAY_REFERENCE_A = 1e-6

# flicker stages of the model, as in model/thermo_model.sv
FLICKER_STAGES = 6
FLICKER_SHORTEST_S = 16e-6
FLICKER_LONGEST_S = 1.0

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


def ramp_core(netlist):
    """The netlist's core as a subcircuit core_ramp with its ramp node brought out as a last port.

    The current block runs hold RAMP on the very devices that the oscillator runs simulate: on the
    schematic leaf cells the ramp current at fs came out 0.06 to 0.08 % under the extracted core's.
    Both the extraction and the schematic name the node ramp at the core's level.
    """
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"^\.subckt\s+core\b([^\n]*)\n(.*?)^\.ends[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit core")
    ports, body = match[1].split(), match[2]
    if any(port.lower() == "ramp" for port in ports):
        raise BenchError(f"{netlist}: the core already has a port ramp")
    if not re.search(r"(?<![\w.])ramp(?![\w.])", body, re.IGNORECASE):
        raise BenchError(f"{netlist}: the core has no node ramp")
    return f".subckt core_ramp {' '.join(ports)} ramp\n{body}.ends core_ramp\n"


def flat_probes(text):
    """Probes into the core as the extraction names them: xcore.xbias.vr becomes xcore.xbias_vr."""
    return re.sub(r"\bxcore\.((?:\w+\.)+\w+)", lambda m: "xcore." + m[1].replace(".", "_"), text,
                  flags=re.IGNORECASE)


def compose(deck, header, netlist, params=None, extra=()):
    """A runnable deck: the bench's title, the corner's header and netlist, parameters, the body.

    signoff renames the probes of its own decks into an extracted core, and this does the same.
    """
    text = expand(deck)
    if core_is_flat(netlist):
        text = flat_probes(text)
    body = text.split("\n")
    title, rest = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"] + [f".include {path}" for path in extra]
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

def polynomial_about_27(temps, values, degree):
    """(v27, c1, ..., c_degree) with v(T) = v27 (1 + c1 (T - 27) + ... + c_degree (T - 27)^degree), least squares."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(temps) < degree + 1:
        raise BenchError(f"a polynomial of degree {degree} needs {degree + 1} points or more")
    coefficients = np.polyfit(temps - 27.0, values, degree)[::-1]
    if not coefficients[0] > 0:
        raise BenchError(f"the fitted value at 27 C is {coefficients[0]:g}, not positive")
    return (float(coefficients[0]),) + tuple(float(c / coefficients[0]) for c in coefficients[1:])


def polynomial_value(fit, temp_c):
    dt = temp_c - 27.0
    return fit[0] * (1.0 + sum(c * dt ** (power + 1) for power, c in enumerate(fit[1:])))


def line_about_27(temps, values):
    """(v27, slope, curvature) of the quadratic through three points, in absolute units."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(temps) != 3 or len(set(temps)) != 3:
        raise BenchError(f"a quadratic through points needs three temperatures, not {list(temps)}")
    curvature, slope, value = np.polyfit(temps - 27.0, values, 2)
    return float(value), float(slope), float(curvature)


def absolute_value(fit, temp_c):
    dt = temp_c - 27.0
    return fit[0] + fit[1] * dt + fit[2] * dt * dt


def fit_mirror(records):
    """The mirror's copy, I_ramp = gain(T) I_VBP + offset(T), from two or more forced currents at each of
    the three fit temperatures; both are quadratics through those temperatures.

    One gain for all temperatures left the copy 0.17 % low at fs and 85 C, and the IFORCE fit then
    moved that error into the dead time there.
    """
    temps = sorted({r["temp_c"] for r in records})
    if len(temps) != 3:
        raise BenchError(f"the mirror's copy needs three temperatures, not {temps}")
    gains, offsets = [], []
    for temp in temps:
        runs = [r for r in records if r["temp_c"] == temp]
        force = np.array([r["force_ua"] for r in runs]) * 1e-6
        ramp = np.array([r["iramp_ua"] for r in runs]) * 1e-6
        if len(set(np.round(force, 12))) < 2:
            raise BenchError(f"the mirror's copy at {temp:g} C needs two forced currents or more")
        gain, offset = np.polyfit(force, ramp, 1)
        if not 0.5 < gain < 2.0:
            raise BenchError(f"the mirror copies the forced current with a gain of {gain:g} at {temp:g} C")
        gains.append(float(gain))
        offsets.append(float(offset))
    return {"gain": polynomial_about_27(temps, gains, 2), "offset": line_about_27(temps, offsets)}


def mirror_at(mirror, temp_c):
    """(gain, offset) of the mirror's copy at one temperature."""
    return polynomial_value(mirror["gain"], temp_c), absolute_value(mirror["offset"], temp_c)


def ramp_current(mirror, bias, temp_c):
    gain, offset = mirror_at(mirror, temp_c)
    return gain * bias + offset


def check_forced(record):
    if not (record["pin_ua"] > 0 and record["period_ns"] > 0 and record["slope_v_per_us"] > 0
            and record["vref_v"] > 0):
        raise BenchError(f"IFORCE run at {record['temp_c']:g} C, {record['force_ua']:g} uA: "
                         f"pin {record['pin_ua']:g} uA, period {record['period_ns']:g} ns, "
                         f"slope {record['slope_v_per_us']:g} V/us, VREF {record['vref_v']:g} V")


def ramp_capacitance(records, mirror):
    """Mean of the ramp current over the ramp's slope, F."""
    values = []
    for record in records:
        check_forced(record)
        values.append(ramp_current(mirror, record["pin_ua"] * 1e-6, record["temp_c"]) / (record["slope_v_per_us"] * 1e6))
    return float(np.mean(values))


def dead_time_terms(records, capacitance, mirror):
    """(Q_dead, t0, t_1uA) from three IFORCE runs at one temperature.

    Each period less its ramp charge's time, C VREF / I_ramp, is Q_dead / I + t0 + t_1uA sqrt(1 uA / I)
    with I the pin's current, so three currents give all three.
    """
    if len(records) != 3:
        raise BenchError(f"{len(records)} IFORCE runs at one temperature, expected 3")
    rows, rests = [], []
    for record in records:
        check_forced(record)
        bias = record["pin_ua"] * 1e-6
        ramp_time = capacitance * record["vref_v"] / ramp_current(mirror, bias, record["temp_c"])
        rest = record["period_ns"] * 1e-9 - ramp_time
        if not rest > 0:
            raise BenchError(f"IFORCE run at {record['temp_c']:g} C: the period {record['period_ns']:g} ns "
                             f"is not longer than its ramp, {ramp_time * 1e9:g} ns")
        rows.append([DELAY_REFERENCE_A / bias, 1.0, math.sqrt(DELAY_REFERENCE_A / bias)])
        rests.append(rest)
    currents = sorted(row[0] for row in rows)
    if min(high - low for low, high in zip(currents, currents[1:])) < 1e-3 * currents[-1]:
        raise BenchError("two IFORCE runs at one temperature have the same current")
    scaled, fixed, delay = np.linalg.solve(np.array(rows), np.array(rests))
    return float(scaled * DELAY_REFERENCE_A), float(fixed), float(delay)


def fit_model(current, mirror_records, forced, supply_nominal, supply_slope, white, flicker):
    """Model parameters from the block runs: current, mirror's copy and the IFORCE runs at FIT_TEMPS."""
    current_fit = polynomial_about_27([r["temp_c"] for r in current], [r["iramp_ua"] * 1e-6 for r in current], 3)
    mirror = fit_mirror(mirror_records)
    capacitance = ramp_capacitance(forced, mirror)
    terms = [dead_time_terms([r for r in forced if r["temp_c"] == temp], capacitance, mirror) for temp in FIT_TEMPS]
    charge_fit = polynomial_about_27(FIT_TEMPS, [charge for charge, _, _ in terms], 2)
    fixed_fit = line_about_27(FIT_TEMPS, [fixed for _, fixed, _ in terms])
    delay_fit = polynomial_about_27(FIT_TEMPS, [delay for _, _, delay in terms], 2)
    if not white >= 0 or not flicker >= 0:
        raise BenchError(f"noise levels {white:g} and {flicker:g}")
    return {
        "CURRENT_27": current_fit[0],
        "CURRENT_LINEAR": current_fit[1],
        "CURRENT_QUADRATIC": current_fit[2],
        "CURRENT_CUBIC": current_fit[3],
        "MIRROR_GAIN": mirror["gain"][0],
        "MIRROR_GAIN_LINEAR": mirror["gain"][1],
        "MIRROR_GAIN_QUADRATIC": mirror["gain"][2],
        "MIRROR_OFFSET": mirror["offset"][0],
        "MIRROR_OFFSET_LINEAR": mirror["offset"][1],
        "MIRROR_OFFSET_QUADRATIC": mirror["offset"][2],
        "RAMP_CAPACITANCE": capacitance,
        "DEAD_CHARGE_27": charge_fit[0],
        "DEAD_CHARGE_LINEAR": charge_fit[1],
        "DEAD_CHARGE_QUADRATIC": charge_fit[2],
        "DEAD_TIME_27": fixed_fit[0],
        "DEAD_TIME_LINEAR": fixed_fit[1],
        "DEAD_TIME_QUADRATIC": fixed_fit[2],
        "DEAD_DELAY_27": delay_fit[0],
        "DEAD_DELAY_LINEAR": delay_fit[1],
        "DEAD_DELAY_QUADRATIC": delay_fit[2],
        "SUPPLY_NOMINAL": supply_nominal,
        "SUPPLY_SLOPE": supply_slope,
        "WHITE_NOISE": white,
        "FLICKER_NOISE": flicker,
    }


def model_frequency(params, temp_c, vref, iforce=None, vdd=None):
    """The model's frequency law, for the fit's own tests; the bench reads the model's."""
    gain = polynomial_value((params["MIRROR_GAIN"], params["MIRROR_GAIN_LINEAR"], params["MIRROR_GAIN_QUADRATIC"]),
                            temp_c)
    offset = absolute_value((params["MIRROR_OFFSET"], params["MIRROR_OFFSET_LINEAR"], params["MIRROR_OFFSET_QUADRATIC"]),
                            temp_c)
    if iforce is None:
        ramp = polynomial_value((params["CURRENT_27"], params["CURRENT_LINEAR"], params["CURRENT_QUADRATIC"],
                                 params["CURRENT_CUBIC"]), temp_c)
        bias = (ramp - offset) / gain
    else:
        bias, ramp = iforce, gain * iforce + offset
    charge = polynomial_value((params["DEAD_CHARGE_27"], params["DEAD_CHARGE_LINEAR"], params["DEAD_CHARGE_QUADRATIC"]),
                              temp_c)
    fixed = absolute_value((params["DEAD_TIME_27"], params["DEAD_TIME_LINEAR"], params["DEAD_TIME_QUADRATIC"]), temp_c)
    delay = polynomial_value((params["DEAD_DELAY_27"], params["DEAD_DELAY_LINEAR"], params["DEAD_DELAY_QUADRATIC"]),
                             temp_c)
    dead_time = charge / bias + fixed + delay * math.sqrt(DELAY_REFERENCE_A / bias)
    supply = 1.0 + params["SUPPLY_SLOPE"] * ((params["SUPPLY_NOMINAL"] if vdd is None else vdd) - params["SUPPLY_NOMINAL"])
    return supply * ramp / (params["RAMP_CAPACITANCE"] * vref + ramp * dead_time)


def supply_slope(freq_low, freq_high, freq_nominal, low=SUPPLY_LOW_V, high=SUPPLY_HIGH_V):
    """Fractional frequency change per volt, (f(high) - f(low)) / ((high - low) f(nominal)), signed."""
    if not (freq_low > 0 and freq_high > 0 and freq_nominal > 0) or not high > low:
        raise BenchError(f"supply slope from {freq_low:g}, {freq_high:g} and {freq_nominal:g} Hz")
    return (freq_high - freq_low) / ((high - low) * freq_nominal)


# ---------------------------------------------------------------- noise

def flicker_time_constants(stages=FLICKER_STAGES, shortest=FLICKER_SHORTEST_S, longest=FLICKER_LONGEST_S):
    return shortest * (longest / shortest) ** (np.arange(stages) / (stages - 1))


def first_order_allan(tau, time_constant):
    """Allan variance at tau of a first-order process of unit variance."""
    x = tau / time_constant
    return (2 * x - 3 + 4 * math.exp(-x) - math.exp(-2 * x)) / x**2


def flicker_allan(tau, time_constants=None):
    """Allan variance at tau of the model's flicker with a unit rms for each stage."""
    constants = flicker_time_constants() if time_constants is None else time_constants
    return sum(first_order_allan(tau, constant) for constant in constants)


def noise_levels(sigma_short, sigma_long, tau_short=SHORT_WINDOW_S, tau_long=WINDOW_S):
    """(WHITE_NOISE, FLICKER_NOISE) that give the Allan deviations sigma_short and sigma_long.

    White frequency noise gives WHITE_NOISE / tau, the flicker FLICKER_NOISE^2 times its stages' sum.
    """
    if not (sigma_short > 0 and sigma_long > 0) or not tau_long > tau_short > 0:
        raise BenchError(f"Allan deviations {sigma_short:g} and {sigma_long:g} at {tau_short:g} and {tau_long:g} s")
    matrix = np.array([[1 / tau_short, flicker_allan(tau_short)], [1 / tau_long, flicker_allan(tau_long)]])
    white, flicker_variance = np.linalg.solve(matrix, [sigma_short**2, sigma_long**2])
    if white < 0 or flicker_variance < 0:
        raise BenchError(f"no white and flicker level gives {sigma_short:g} at {tau_short:g} s and "
                         f"{sigma_long:g} at {tau_long:g} s")
    return float(white), float(math.sqrt(flicker_variance))


def allan_from_phase(phases, freq, tau):
    """Allan deviation from phases in cycles taken every tau at a nominal frequency freq."""
    phases = np.asarray(phases, float)
    if len(phases) < 3 or not freq > 0 or not tau > 0:
        raise BenchError(f"Allan deviation from {len(phases)} phases at {freq:g} Hz, tau {tau:g} s")
    if not np.all(np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise BenchError("the phase record does not advance")
    times = phases / freq
    second = times[2:] - 2 * times[1:-1] + times[:-2]
    return float(math.sqrt(np.mean(second**2) / (2 * tau**2)))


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


def worst_error_pct(pairs):
    """Largest relative error of (model, transistor) pairs, in %."""
    if not pairs:
        raise BenchError("no pairs to compare")
    return max(relative_error_pct(model, reference) for model, reference in pairs)


def ramp_integral(steps, start_ns, end_ns):
    """Cycles of a stepped frequency between two times; steps are (from_ns, to_ns, hz) back to back."""
    if not steps or not end_ns > start_ns:
        raise BenchError(f"{len(steps)} ramp steps for a window from {start_ns:g} to {end_ns:g} ns")
    for (_, end, _), (begin, _, _) in zip(steps, steps[1:]):
        if abs(begin - end) > 1e-3:
            raise BenchError(f"the ramp steps leave a gap at {end:g} ns")
    if steps[0][0] > start_ns or steps[-1][1] < end_ns:
        raise BenchError(f"the ramp steps from {steps[0][0]:g} to {steps[-1][1]:g} ns do not cover the window")
    cycles = 0.0
    for begin, end, hz in steps:
        if not end > begin or hz < 0:
            raise BenchError(f"ramp step from {begin:g} to {end:g} ns at {hz:g} Hz")
        cycles += hz * max(0.0, min(end, end_ns) - max(begin, start_ns)) * 1e-9
    return cycles


def conversion_noise_c(counts, freq, local_slope, window=WINDOW_S):
    """rms error in C of conversions against the count that the frequency gives, through the local slope."""
    expected = freq * window
    if not expected > 0 or not local_slope > 0:
        raise BenchError(f"expected count {expected:g}, local slope {local_slope:g}")
    errors = (np.asarray(counts, float) - expected) / (expected * local_slope)
    return float(np.sqrt(np.mean(errors**2)))


def two_sample_noise_c(counts, freq, local_slope, window=WINDOW_S):
    """Two-sample deviation in C of successive conversions, through the local slope."""
    expected = freq * window
    if len(counts) < 2 or not expected > 0 or not local_slope > 0:
        raise BenchError(f"{len(counts)} counts, expected count {expected:g}, local slope {local_slope:g}")
    steps = np.diff(np.asarray(counts, float)) / (expected * local_slope)
    return float(np.sqrt(np.mean(steps**2) / 2))


def quantization_rms(sweep, swept, window=WINDOW_S):
    """rms count error of each step of the sweep, without noise."""
    return [float(np.sqrt(np.mean((np.asarray(swept[s], float) - sweep[s] * window) ** 2))) for s in sorted(sweep)]


# ---------------------------------------------------------------- the model in Icarus

def read_model_output(text, points, conversions, sweep_steps, sweep_conversions):
    """Everything that tb_model printed, checked for completeness."""
    out = {"freqs": [], "counts": [], "sweep": {}, "swept": {}, "ramp_steps": [], "ramp_window": None,
           "ramp_quiet": False, "allan_rate": None, "allan_short": [], "allan_long": []}
    ended = False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].startswith(("ERROR", "WARNING")):
            raise BenchError(f"model: {line.strip()}")
        try:
            if words[0] == "frequency" and len(words) == 6:
                out["freqs"].append((int(words[1]), float(words[2]), float(words[3]), float(words[4]), float(words[5])))
            elif words[0] == "count" and len(words) == 3:
                out["counts"].append(int(words[2]))
            elif words[0] == "sweep" and len(words) == 4:
                out["sweep"][int(words[1])] = float(words[3])
            elif words[0] == "swept" and len(words) == 4:
                out["swept"].setdefault(int(words[1]), []).append(int(words[3]))
            elif words[:3] == ["ramp", "noise", "off"]:
                out["ramp_quiet"] = True
            elif words[0] == "ramp_step" and len(words) == 4:
                out["ramp_steps"].append((float(words[1]), float(words[2]), float(words[3])))
            elif words[0] == "ramp_window" and len(words) == 4:
                out["ramp_window"] = (float(words[1]), float(words[2]), int(words[3]))
            elif words[0] == "allan_rate" and len(words) == 2:
                out["allan_rate"] = float(words[1])
            elif words[0] in ("allan_short", "allan_long") and len(words) == 3:
                out[words[0]].append(float(words[2]))
            elif words[0] == "end" and len(words) == 1:
                ended = True
        except ValueError:
            raise BenchError(f"model: unreadable line {line.strip()!r}") from None
    if not ended:
        raise BenchError("model: the testbench did not reach its end")
    requested = [(mode, round(temp, 3), round(vdd, 3)) for mode, temp, vdd, _ in points]
    if [(mode, round(temp, 3), round(vdd, 3)) for mode, temp, vdd, _, _ in out["freqs"]] != requested:
        raise BenchError(f"model: {len(out['freqs'])} frequencies, not the {len(points)} points asked for")
    if len(out["counts"]) != conversions:
        raise BenchError(f"model: {len(out['counts'])} conversions, expected {conversions}")
    if sorted(out["sweep"]) != list(range(sweep_steps)) or \
            any(len(out["swept"].get(s, [])) != sweep_conversions for s in out["sweep"]):
        raise BenchError("model: the quantization sweep is incomplete")
    if not out["ramp_quiet"] or not out["ramp_steps"] or out["ramp_window"] is None:
        raise BenchError("model: the ramp check is incomplete")
    if out["allan_rate"] is None or len(out["allan_short"]) < 3 or len(out["allan_long"]) < 3:
        raise BenchError("model: the phase record is incomplete")
    return out


def run_model(folder, params, corner_temp, vref, seed, points, sweep_steps=10, sweep_conversions=20):
    folder = Path(folder).resolve() / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # The model's defaults come from this run's set, not from the committed header.
    (folder / "thermo_model_corners.svh").write_text(
        model_records.corners_header({"tt": params}, "this model bench run", "benches/model/run.py"))
    (folder / "points.txt").write_text(
        "".join(f"{mode} {temp:.6g} {vdd:.6g} {iforce:.9g}\n" for mode, temp, vdd, iforce in points))
    image = folder / "tb_model"
    options = [f"-Ptb_model.{name}={value:.12g}" for name, value in params.items()]
    options += [f"-Ptb_model.CORNER_TEMP_C={corner_temp:.6g}", f"-Ptb_model.VREF_V={vref:.9g}",
                f"-Ptb_model.CONVERSIONS={CONVERSIONS}", f"-Ptb_model.SWEEP_STEPS={sweep_steps}",
                f"-Ptb_model.SWEEP_CONVERSIONS={sweep_conversions}", f"-Ptb_model.SEED={seed}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *options,
                               str(TESTBENCH), str(MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"model: iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model: vvp exited with {result.returncode}, see {folder / 'tb_model.log'}")
    return read_model_output(result.stdout, points, CONVERSIONS, sweep_steps, sweep_conversions)


# ---------------------------------------------------------------- the bench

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
    corner_vdd = float(environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # ramp current at seven temperatures, and the mirror's copy of a forced current
    folder.mkdir(parents=True, exist_ok=True)
    held = folder / "core_ramp.spice"
    held.write_text(ramp_core(netlist))
    run = run_spice(folder, "current", compose(BENCH / "current.sp", header, netlist, extra=[held]))
    current = read_records(run / "current.txt",
                           ("temp_c", "iramp_ua", "vr_mv", "startup_vgs_mv", "vbp_v", "vbpc_v", "vn_v"),
                           len(CURRENT_TEMPS))
    check_temps(current, CURRENT_TEMPS, "current.txt")
    for record in current:
        allan.check_bias(record["vr_mv"], f"current.txt at {record['temp_c']:g} C")
        if record["startup_vgs_mv"] >= STARTUP_OFF_MV:
            raise BenchError(f"current.txt at {record['temp_c']:g} C: the start-up device is on")
    mirror = read_records(run / "mirror.txt", ("temp_c", "force_ua", "iramp_ua"), len(FIT_TEMPS) * len(FORCED_UA))
    check_temps(mirror, [temp for temp in FIT_TEMPS for _ in FORCED_UA], "mirror.txt")

    # the oscillator in IFORCE mode: 1 and 5 uA at the fit's and the check's temperatures, then 3 uA
    # at the fit's
    run = run_spice(folder, "deadtime", compose(BENCH / "deadtime.sp", header, netlist))
    temps = FIT_TEMPS + CHECK_TEMPS
    expected = [(temp, force) for temp in temps for force in FORCED_UA] + [(temp, MIDDLE_UA) for temp in FIT_TEMPS]
    forced = read_records(run / "deadtime.txt",
                          ("temp_c", "force_ua", "pin_ua", "period_ns", "slope_v_per_us", "vref_v"), len(expected))
    check_temps(forced, [temp for temp, _ in expected], "deadtime.txt")
    if [round(r["force_ua"], 3) for r in forced] != [force for _, force in expected]:
        raise BenchError("deadtime.txt: the forced currents are not the deck's 1, 5 and 3 uA")
    fit_runs = [r for r in forced if r["temp_c"] in FIT_TEMPS]
    check_runs = [r for r in forced if r["temp_c"] in CHECK_TEMPS]

    # Allan deviation at the full and short window from the noise bench's own deck
    run = run_spice(folder, "noise", compose(ROOT / "benches" / "noise.sp", header, netlist))
    noise_figures = dict(allan.measure(run))
    sigma_long = noise_figures["sigma_y"]
    sigma_short, sigma_check = allan.sigma_y_at(run, [SHORT_WINDOW_S, WINDOW_S])
    if abs(sigma_check - sigma_long) > 1e-9 * sigma_long:
        raise BenchError(f"allan.py gives {sigma_long:g} and {sigma_check:g} at one tau")
    white, flicker = noise_levels(sigma_short, sigma_long)

    # whole transistor oscillator in normal mode, and at 27 C at both ends of the supply
    run = run_spice(folder, "osc", compose(BENCH / "osc.sp", header, netlist))
    osc = read_records(run / "osc.txt", ("temp_c", "vdd_v", "freq_mhz"), 5)
    check_temps(osc, FIT_TEMPS + (27.0, 27.0), "osc.txt")
    if [round(r["vdd_v"], 3) for r in osc] != [round(corner_vdd, 3)] * 3 + [SUPPLY_LOW_V, SUPPLY_HIGH_V]:
        raise BenchError("osc.txt: the supplies are not the corner's, 1.62 and 1.98 V")
    transistor = [record["freq_mhz"] * 1e6 for record in osc[:3]]
    supply_low, supply_high = osc[3]["freq_mhz"] * 1e6, osc[4]["freq_mhz"] * 1e6
    slope_supply = supply_slope(supply_low, supply_high, transistor[1])

    vref = float(np.mean([r["vref_v"] for r in fit_runs]))
    params = fit_model(current, mirror, fit_runs, corner_vdd, slope_supply, white, flicker)

    # the model
    points = [(0, temp, corner_vdd, 0.0) for temp in FIT_TEMPS]
    points += [(0, corner_temp - 5, corner_vdd, 0.0), (0, corner_temp + 5, corner_vdd, 0.0)]
    points += [(0, 27.0, SUPPLY_LOW_V, 0.0), (0, 27.0, SUPPLY_HIGH_V, 0.0)]
    points += [(1, r["temp_c"], corner_vdd, r["pin_ua"] * 1e-6) for r in check_runs]
    out = run_model(folder, params, corner_temp, vref, seed, points)
    freqs = [hz for *_, hz in out["freqs"]]
    model = freqs[0:3]
    low, high = freqs[3:5]
    model_supply = freqs[5:7]
    model_forced = freqs[7:]
    forced_transistor = [1e9 / r["period_ns"] for r in check_runs]

    local_slope = allan.fractional_slope(low, high, corner_temp - 5, corner_temp + 5)
    slope_model = chord_slope(*model)
    slope_transistor = chord_slope(*transistor)
    curvature = read_curvature()
    quantization = quantization_rms(out["sweep"], out["swept"])
    start_ns, end_ns, ramp_count = out["ramp_window"]
    ramp_expected = ramp_integral(out["ramp_steps"], start_ns, end_ns)
    allan_short = allan_from_phase(out["allan_short"], out["allan_rate"], SHORT_WINDOW_S)
    allan_long = allan_from_phase(out["allan_long"], out["allan_rate"], WINDOW_S)

    printed = [
        ("f27_error_pct", relative_error_pct(model[1], transistor[1])),
        ("noise_c_rms", conversion_noise_c(out["counts"], out["allan_rate"], local_slope)),
        ("slope_error_pct", relative_error_pct(slope_model, slope_transistor)),
        ("normal_error_pct", worst_error_pct(list(zip(model, transistor)))),
        ("forced_error_pct", worst_error_pct(list(zip(model_forced, forced_transistor)))),
        ("ramp_error_counts", abs(ramp_count - ramp_expected)),
        ("allan_error_pct", worst_error_pct([(allan_short, sigma_short), (allan_long, sigma_long)])),
        ("f27_model_mhz", model[1] / 1e6),
        ("f27_transistor_mhz", transistor[1] / 1e6),
        ("f_low_error_pct", relative_error_pct(model[0], transistor[0])),
        ("f_high_error_pct", relative_error_pct(model[2], transistor[2])),
    ]
    for record, hz in zip(check_runs, model_forced):
        printed.append((f"forced_{record['force_ua']:.0f}ua_{record['temp_c']:.0f}c_error_pct",
                        relative_error_pct(hz, 1e9 / record["period_ns"])))
    printed += [
        ("slope_model_pct_per_c", 100 * slope_model),
        ("slope_transistor_pct_per_c", 100 * slope_transistor),
        ("trimmed_27_model_c", trimmed_temperature(*model, curvature)),
        ("trimmed_27_transistor_c", trimmed_temperature(*transistor, curvature)),
        ("supply_slope_pct_per_v", 100 * slope_supply),
        ("supply_low_error_pct", relative_error_pct(model_supply[0], supply_low)),
        ("supply_high_error_pct", relative_error_pct(model_supply[1], supply_high)),
        ("ramp_count", ramp_count),
        ("ramp_integral", ramp_expected),
        ("sigma_y", sigma_long),
        ("sigma_y_short", sigma_short),
        ("allan_model", allan_long),
        ("allan_model_short", allan_short),
        ("analog_noise_c_rms", sigma_long / local_slope),
        ("noise_two_sample_c", two_sample_noise_c(out["counts"], out["allan_rate"], local_slope)),
        ("quantization_rms_counts_max", max(quantization)),
        ("quantization_rms_counts_mean", float(np.mean(quantization))),
        ("current_27_ua", params["CURRENT_27"] * 1e6),
        ("mirror_gain", params["MIRROR_GAIN"]),
        ("ramp_capacitance_pf", params["RAMP_CAPACITANCE"] * 1e12),
        ("dead_charge_27_fc", params["DEAD_CHARGE_27"] * 1e15),
        ("dead_time_27_ns", params["DEAD_TIME_27"] * 1e9),
        ("dead_delay_27_ns", params["DEAD_DELAY_27"] * 1e9),
        ("dead_share_27_pct", 100 * (1 - model[1] * params["RAMP_CAPACITANCE"] * vref / params["CURRENT_27"])),
        ("white_noise_s", params["WHITE_NOISE"]),
        ("flicker_noise", params["FLICKER_NOISE"]),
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
    print("* model: normal mode and the IFORCE runs at 0 and 65 C are checks that the fit does not use;"
          " the ramp check runs with noise off")
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
