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
SUPPLY_TESTBENCH = BENCH / "tb_supply.sv"
MODEL = ROOT / "model" / "thermo_model.sv"

spec = importlib.util.spec_from_file_location("allan", ROOT / "benches" / "allan.py")
allan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(allan)

sys.path.insert(0, str(BENCH))
import records as model_records  # noqa: E402

CURRENT_TEMPS = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
FIT_TEMPS = (-40.0, 27.0, 85.0)
CHECK_TEMPS = (0.0, 65.0)
# IFORCE runs. The fit's grid runs at its temperatures, two currents of the grid and two between
# its points at the check's, and normal mode's bias current at every supply.
FIT_UA = (1.0, 2.0, 3.0, 4.0, 5.0)
CHECK_UA = (1.0, 5.0)
OFF_GRID_UA = (1.5, 2.5)
BIAS_PARAMS = {-40.0: "bias_cold_ua", 27.0: "bias_room_ua", 85.0: "bias_hot_ua"}
# the mirror's copy of a forced current at the fit's temperatures
MIRROR_UA = (1.0, 5.0)
SUPPLIES_V = (1.62, 1.8, 1.98)
SUPPLY_LOW_V, SUPPLY_HIGH_V = 1.62, 1.98
# normal-mode runs end this many periods of the fitted model after their start
OSC_STOP_PERIODS = 7.5
WINDOW_S = 2**16 / 16e6
SHORT_WINDOW_S = 2**8 / 16e6
CONVERSIONS = 200

# the model's t_dead = Q_dead / I_VBP + t0 + t_1uA sqrt(1 uA / I_VBP) - t_fall I_VBP / 1 uA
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

# cases of tb_supply.sv, the stopped ones, and the errors that the model must report, in order
SUPPLY_CASES = ("power_up", "in_range", "unconnected", "low", "restored", "zero", "zero_after_reset", "high",
                "in_range_low", "drop")
STOPPED_CASES = ("unconnected", "low", "zero", "zero_after_reset", "drop")
SUPPLY_MESSAGES = (("tb_supply.unconnected", "below"), ("tb_supply.sensor", "below"), ("tb_supply.sensor", "below"),
                   ("tb_supply.sensor", "above"), ("tb_supply.sensor", "below"))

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


def nonnegative_least_squares(matrix, values):
    """x >= 0 that minimises |matrix x - values|, for a few columns.

    The constrained optimum is the unconstrained least squares on the columns that it leaves free,
    so it is the cheapest of those solutions, over every set of columns, that has no negative term.
    """
    matrix, values = np.asarray(matrix, float), np.asarray(values, float)
    columns = matrix.shape[1]
    best, best_cost = np.zeros(columns), float(np.sum(values**2))
    for mask in range(1, 2**columns):
        free = [column for column in range(columns) if mask >> column & 1]
        solution = np.linalg.lstsq(matrix[:, free], values, rcond=None)[0]
        if np.any(solution < 0):
            continue
        candidate = np.zeros(columns)
        candidate[free] = solution
        cost = float(np.sum((matrix @ candidate - values) ** 2))
        if cost < best_cost:
            best, best_cost = candidate, cost
    return best


def dead_time(record, capacitance, mirror, copy_factor=1.0):
    """The run's period less its ramp time, C VREF / I_ramp, in s."""
    check_forced(record)
    ramp = ramp_current(mirror, record["pin_ua"] * 1e-6, record["temp_c"]) * copy_factor
    rest = record["period_ns"] * 1e-9 - capacitance * record["vref_v"] / ramp
    if not rest > 0:
        raise BenchError(f"IFORCE run at {record['temp_c']:g} C, {record['force_ua']:g} uA: the period "
                         f"{record['period_ns']:g} ns is not longer than its ramp")
    return rest


def dead_time_law(terms, bias):
    charge, fixed, delay, fall = terms
    return max(0.0, charge / bias + fixed + delay * math.sqrt(DELAY_REFERENCE_A / bias) - fall * bias / DELAY_REFERENCE_A)


def dead_time_terms(records, capacitance, mirror):
    """((Q_dead, t0, t_1uA, t_fall), residuals) from five or more IFORCE runs at one temperature.

    The dead time of each run is Q_dead / I + t0 + t_1uA sqrt(1 uA / I) - t_fall I / 1 uA, with I the
    pin's current. The four terms are fitted by least squares on the period's fractional error, none
    below zero, and the residuals are those fractional errors, in the runs' order.
    """
    if len(records) < 5:
        raise BenchError(f"{len(records)} IFORCE runs at one temperature, expected 5 or more")
    currents = sorted(record["pin_ua"] for record in records)
    if min(high - low for low, high in zip(currents, currents[1:])) < 1e-3 * currents[-1]:
        raise BenchError("two IFORCE runs at one temperature have the same current")
    rows, rests = [], []
    for record in records:
        ratio = DELAY_REFERENCE_A / (record["pin_ua"] * 1e-6)
        period = record["period_ns"] * 1e-9
        # terms in ns
        rows.append(np.array([ratio, 1.0, math.sqrt(ratio), -1.0 / ratio]) * 1e-9 / period)
        rests.append(dead_time(record, capacitance, mirror) / period)
    rows, rests = np.array(rows), np.array(rests)
    solution = nonnegative_least_squares(rows, rests)
    charge, fixed, delay, fall = (float(value) * 1e-9 for value in solution)
    return (charge * DELAY_REFERENCE_A, fixed, delay, fall), [float(value) for value in rows @ solution - rests]


def supply_coefficients(deviations):
    """(a, b) of the factor 1 + a dV + b dV^2, least squares through {dV: factor - 1}; 1 at dV = 0."""
    steps = sorted(deviations)
    if len(steps) < 2 or any(abs(step) < 0.05 for step in steps) or steps[-1] - steps[0] < 0.05:
        raise BenchError(f"a supply law needs two supplies or more away from the corner's, not steps {steps}")
    matrix = np.array([[step, step * step] for step in steps])
    first, second = np.linalg.lstsq(matrix, np.array([deviations[step] for step in steps]), rcond=None)[0]
    return float(first), float(second)


def supply_factor(coefficients, temp_c, step):
    """1 + a(T) dV + b(T) dV^2 of one part, its coefficients as quadratics about 27 C."""
    first, second = coefficients
    return 1.0 + step * absolute_value(first, temp_c) + step * step * absolute_value(second, temp_c)


def supply_records_at(ops, temp, supply):
    found = [r for r in ops if r["temp_c"] == temp and abs(r["vdd_v"] - supply) < 1e-6]
    if not found:
        raise BenchError(f"supply.txt: no operating point at {temp:g} C and {supply:g} V")
    return found[0]


def bias_currents(current, mirror):
    """Normal mode's bias current at each of FIT_TEMPS, uA to four places, from its ramp current."""
    found = {}
    for temp in FIT_TEMPS:
        records = [r for r in current if r["temp_c"] == temp]
        if len(records) != 1:
            raise BenchError(f"current.txt: {len(records)} operating points at {temp:g} C")
        gain, offset = mirror_at(mirror, temp)
        bias = (records[0]["iramp_ua"] * 1e-6 - offset) / gain
        if not 0 < bias < 10e-6:
            raise BenchError(f"normal mode's bias current at {temp:g} C is {bias:g} A")
        found[temp] = round(bias * 1e6, 4)
    return found


def fit_supply(ops, supply_runs, capacitance, mirror, terms, supply_nominal):
    """Supply laws of the ramp current, the mirror's copy and the dead time, each a quadratic in the
    supply step with coefficients quadratic in temperature.

    The ramp current and the copy of 3 uA come from operating points. The dead time comes from IFORCE
    runs at normal mode's bias current, at the other supplies against the corner's. The dead time's
    supply dependence grows as the current falls, so a run at 3 uA left the model's slope 0.05 %/V
    low at -40 C (tt). Each run is taken against the fitted law at its own pin current, since the
    shunt's share of it follows the supply.
    """
    parts = {"ramp": [], "mirror": [], "dead": []}
    for temp in FIT_TEMPS:
        base = supply_records_at(ops, temp, supply_nominal)
        runs = [r for r in supply_runs if r["temp_c"] == temp]
        reference = [r for r in runs if abs(r["vdd_v"] - supply_nominal) < 1e-6]
        if len(reference) != 1 or len(runs) < 3:
            raise BenchError(f"{len(runs)} IFORCE runs for the supply at {temp:g} C, {len(reference)} of them at "
                             f"the corner's supply")
        if max(r["force_ua"] for r in runs) - min(r["force_ua"] for r in runs) > 1e-6:
            raise BenchError(f"the IFORCE runs for the supply at {temp:g} C differ in current")
        reference = reference[0]
        base_dead = dead_time(reference, capacitance, mirror) / dead_time_law(terms[temp], reference["pin_ua"] * 1e-6)
        ramp, copy, dead = {}, {}, {}
        for supply in sorted({round(r["vdd_v"], 6) for r in ops if r["temp_c"] == temp}):
            if abs(supply - supply_nominal) < 1e-6:
                continue
            op = supply_records_at(ops, temp, supply)
            ramp[supply - supply_nominal] = op["iramp_ua"] / base["iramp_ua"] - 1
            copy[supply - supply_nominal] = op["copy_ua"] / base["copy_ua"] - 1
        for run in runs:
            step = run["vdd_v"] - supply_nominal
            if abs(step) < 1e-6:
                continue
            matched = [value for key, value in copy.items() if abs(key - step) < 1e-6]
            if not matched:
                raise BenchError(f"no copy of the mirror at {run['vdd_v']:g} V and {temp:g} C")
            rest = dead_time(run, capacitance, mirror, 1 + matched[0])
            dead[step] = rest / dead_time_law(terms[temp], run["pin_ua"] * 1e-6) / base_dead - 1
        parts["ramp"].append(supply_coefficients(ramp))
        parts["mirror"].append(supply_coefficients(copy))
        parts["dead"].append(supply_coefficients(dead))
    return {name: (line_about_27(FIT_TEMPS, [first for first, _ in fits]),
                   line_about_27(FIT_TEMPS, [second for _, second in fits]))
            for name, fits in parts.items()}


def fit_model(current, mirror_records, forced, ops, supply_runs, supply_nominal, white, flicker):
    """Model parameters from the block runs: current, mirror's copy, IFORCE runs on the grid at FIT_TEMPS,
    and the operating points and IFORCE runs at every supply. Returns the parameters and, at each of
    FIT_TEMPS, the dead-time terms and their residuals."""
    current_fit = polynomial_about_27([r["temp_c"] for r in current], [r["iramp_ua"] * 1e-6 for r in current], 3)
    mirror = fit_mirror(mirror_records)
    capacitance = ramp_capacitance(forced, mirror)
    terms, residuals = {}, {}
    for temp in FIT_TEMPS:
        terms[temp], residuals[temp] = dead_time_terms([r for r in forced if r["temp_c"] == temp], capacitance, mirror)
    charge_fit = polynomial_about_27(FIT_TEMPS, [terms[temp][0] for temp in FIT_TEMPS], 2)
    fixed_fit = line_about_27(FIT_TEMPS, [terms[temp][1] for temp in FIT_TEMPS])
    delay_fit = line_about_27(FIT_TEMPS, [terms[temp][2] for temp in FIT_TEMPS])
    fall_fit = line_about_27(FIT_TEMPS, [terms[temp][3] for temp in FIT_TEMPS])
    supply = fit_supply(ops, supply_runs, capacitance, mirror, terms, supply_nominal)
    if not white >= 0 or not flicker >= 0:
        raise BenchError(f"noise levels {white:g} and {flicker:g}")
    params = {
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
        "DEAD_FALL_27": fall_fit[0],
        "DEAD_FALL_LINEAR": fall_fit[1],
        "DEAD_FALL_QUADRATIC": fall_fit[2],
        "SUPPLY_NOMINAL": supply_nominal,
    }
    for part, prefix in (("ramp", "RAMP"), ("mirror", "MIRROR"), ("dead", "DEAD")):
        for order, suffix in ((0, "PER_VOLT"), (1, "PER_VOLT2")):
            for index, name in enumerate(("27", "LINEAR", "QUADRATIC")):
                params[f"{prefix}_{suffix}_{name}"] = supply[part][order][index]
    params["WHITE_NOISE"] = white
    params["FLICKER_NOISE"] = flicker
    return params, {"terms": terms, "residuals": residuals}


def about_27_set(params, prefix):
    """(PREFIX_27, PREFIX_LINEAR, PREFIX_QUADRATIC) of a parameter set."""
    return tuple(params[f"{prefix}_{name}"] for name in ("27", "LINEAR", "QUADRATIC"))


def model_frequency(params, temp_c, vref, iforce=None, vdd=None):
    """The model's frequency law, for the fit's own tests and the run lengths; the bench reads the model's."""
    step = (params["SUPPLY_NOMINAL"] if vdd is None else vdd) - params["SUPPLY_NOMINAL"]
    if vdd is not None and not vdd >= SUPPLY_LOW_V:
        return 0.0

    def factor(prefix):
        return supply_factor((about_27_set(params, f"{prefix}_PER_VOLT"), about_27_set(params, f"{prefix}_PER_VOLT2")),
                             temp_c, step)

    gain = polynomial_value((params["MIRROR_GAIN"], params["MIRROR_GAIN_LINEAR"], params["MIRROR_GAIN_QUADRATIC"]),
                            temp_c)
    offset = absolute_value((params["MIRROR_OFFSET"], params["MIRROR_OFFSET_LINEAR"], params["MIRROR_OFFSET_QUADRATIC"]),
                            temp_c)
    if iforce is None:
        ramp = polynomial_value((params["CURRENT_27"], params["CURRENT_LINEAR"], params["CURRENT_QUADRATIC"],
                                 params["CURRENT_CUBIC"]), temp_c) * factor("RAMP")
        bias = (ramp / factor("MIRROR") - offset) / gain
    else:
        bias, ramp = iforce, (gain * iforce + offset) * factor("MIRROR")
    charge = polynomial_value(about_27_set(params, "DEAD_CHARGE"), temp_c)
    fixed = max(0.0, absolute_value(about_27_set(params, "DEAD_TIME"), temp_c))
    delay = max(0.0, absolute_value(about_27_set(params, "DEAD_DELAY"), temp_c))
    fall = max(0.0, absolute_value(about_27_set(params, "DEAD_FALL"), temp_c))
    dead = dead_time_law((charge, fixed, delay, fall), bias) * factor("DEAD")
    return ramp / (params["RAMP_CAPACITANCE"] * vref + ramp * dead)


def supply_slope(freq_low, freq_high, freq_nominal, low=SUPPLY_LOW_V, high=SUPPLY_HIGH_V):
    """Fractional frequency change per volt, (f(high) - f(low)) / ((high - low) f(nominal)), signed."""
    if not (freq_low > 0 and freq_high > 0 and freq_nominal > 0) or not high > low:
        raise BenchError(f"supply slope from {freq_low:g}, {freq_high:g} and {freq_nominal:g} Hz")
    return (freq_high - freq_low) / ((high - low) * freq_nominal)


def run_lengths(params, vref, supply_nominal, periods=OSC_STOP_PERIODS):
    """Length of the normal-mode runs at each of FIT_TEMPS, s: the periods at the slowest of its supplies."""
    lengths = []
    for temp in FIT_TEMPS:
        slowest = min(model_frequency(params, temp, vref, vdd=vdd) for vdd in (supply_nominal, SUPPLY_LOW_V, SUPPLY_HIGH_V))
        if not slowest > 0 or not math.isfinite(slowest):
            raise BenchError(f"the fitted model gives {slowest:g} Hz at {temp:g} C")
        lengths.append(periods / slowest)
    return lengths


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
    options = [f"-Ptb_model.SUPPLY_NOMINAL={params['SUPPLY_NOMINAL']:.9g}",
               f"-Ptb_model.CORNER_TEMP_C={corner_temp:.6g}", f"-Ptb_model.VREF_V={vref:.9g}",
               f"-Ptb_model.CONVERSIONS={CONVERSIONS}", f"-Ptb_model.SWEEP_STEPS={sweep_steps}",
               f"-Ptb_model.SWEEP_CONVERSIONS={sweep_conversions}", f"-Ptb_model.SEED={seed}"]
    # Icarus looks for an include in its working folder first, so it runs in the one that holds this set.
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *options,
                               str(TESTBENCH), str(MODEL)],
                              capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise BenchError(f"model: iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model: vvp exited with {result.returncode}, see {folder / 'tb_model.log'}")
    return read_model_output(result.stdout, points, CONVERSIONS, sweep_steps, sweep_conversions)


def read_supply_output(text):
    """Figures of tb_supply.sv: failed checks, edges and conversions without ERR below the minimum
    supply, errors reported, and errors under the power-up ramp.

    The testbench counts its own failed checks. Each error message that is missing, extra or not the
    expected one counts as a failed check too.
    """
    cases, messages, failures = {}, [], None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("WARNING"):
            raise BenchError(f"supply cases: {line.strip()}")
        if words[0] == "ERROR:":
            match = re.search(r"(\S+): VDD_V is \S+ V, (above|below) ", line)
            if not match:
                raise BenchError(f"supply cases: unreadable error {line.strip()!r}")
            messages.append((match[1], match[2]))
            continue
        try:
            if words[0] == "case" and len(words) >= 2 and len(words) % 2 == 0:
                if words[1] in cases:
                    raise BenchError(f"supply cases: case {words[1]} twice")
                cases[words[1]] = {key: int(value) for key, value in zip(words[2::2], words[3::2])
                                   if key != "rate"}
            elif words[:2] == ["end", "failures"] and len(words) == 3:
                failures = int(words[2])
        except ValueError:
            raise BenchError(f"supply cases: unreadable line {line.strip()!r}") from None
    if failures is None:
        raise BenchError("supply cases: the testbench did not reach its end")
    if tuple(cases) != SUPPLY_CASES:
        raise BenchError(f"supply cases: ran {list(cases)}, expected {list(SUPPLY_CASES)}")
    try:
        low_edges = cases["power_up"]["edges_below"]
        low_edges += sum(cases[name]["edges"] for name in STOPPED_CASES if name != "drop")
        missed = sum(not (cases[name]["err"] == 1 and cases[name]["count"] == 0) for name in STOPPED_CASES)
        power_up_errors = cases["power_up"]["errors"]
    except KeyError as error:
        raise BenchError(f"supply cases: no value {error}") from None
    wrong = sum(found != expected for found, expected in zip(messages, SUPPLY_MESSAGES))
    wrong += abs(len(messages) - len(SUPPLY_MESSAGES))
    return {"failures": failures + wrong, "low_edges": low_edges, "missed_err": missed, "errors": len(messages),
            "power_up_errors": power_up_errors}


def run_supply_cases(folder, params, model=MODEL):
    """tb_supply.sv on this run's parameter set, in its own folder."""
    folder = Path(folder).resolve() / "supply_cases"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "thermo_model_corners.svh").write_text(
        model_records.corners_header({"tt": params}, "this model bench run", "benches/model/run.py"))
    image = folder / "tb_supply"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), str(SUPPLY_TESTBENCH),
                               str(model)], capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise BenchError(f"supply cases: iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "tb_supply.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"supply cases: vvp exited with {result.returncode}, see {folder / 'tb_supply.log'}")
    return read_supply_output(result.stdout)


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


def other_supplies(supply_nominal):
    return [supply for supply in SUPPLIES_V if abs(supply - supply_nominal) > 1e-6]


def expected_forced(supply_nominal, biases):
    """(temperature, current, supply) of the IFORCE runs in the deck's order, and how many of them are
    the fit's grid, the checks and the supply's runs, given normal mode's bias current {temperature: uA}."""
    grid = [(temp, force, supply_nominal) for temp in FIT_TEMPS for force in FIT_UA]
    checks = [(temp, force, supply_nominal) for temp in CHECK_TEMPS for force in CHECK_UA + OFF_GRID_UA]
    supplies = [(temp, biases[temp], supply) for temp in FIT_TEMPS
                for supply in [supply_nominal] + other_supplies(supply_nominal)]
    return grid + checks + supplies, (len(grid), len(checks), len(supplies))


def expected_osc(supply_nominal):
    """(temperature, supply) of the normal-mode runs, in the deck's order."""
    runs = [(temp, supply_nominal) for temp in FIT_TEMPS]
    runs += [(temp, supply) for supply in (SUPPLY_LOW_V, SUPPLY_HIGH_V) for temp in FIT_TEMPS
             if abs(supply - supply_nominal) > 1e-6]
    return runs


def check_runs_match(records, expected, keys, path):
    found = [tuple(round(record[key], 3) for key in keys) for record in records]
    if found != [tuple(round(value, 3) for value in run) for run in expected]:
        raise BenchError(f"{path}: the runs are not the deck's {expected}")


def current_label(force):
    return f"{force:g}".replace(".", "p")


def temperature_label(temp):
    return {-40.0: "cold", 27.0: "27", 85.0: "hot"}[temp]


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_temp = float(environment("SIGNOFF_TEMP"))
    corner_vdd = float(environment("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # ramp current at seven temperatures, the mirror's copy of a forced current, and both at the
    # three supplies
    folder.mkdir(parents=True, exist_ok=True)
    held = folder / "core_ramp.spice"
    held.write_text(ramp_core(netlist))
    run = run_spice(folder, "current", compose(BENCH / "current.sp", header, netlist, extra=[held]))
    current = read_records(run / "current.txt",
                           ("temp_c", "iramp_ua", "vr_mv", "startup_vgs_mv", "vbp_v", "vbpc_v", "vn_v"),
                           len(CURRENT_TEMPS))
    check_temps(current, CURRENT_TEMPS, "current.txt")
    mirror = read_records(run / "mirror.txt", ("temp_c", "force_ua", "iramp_ua"), len(FIT_TEMPS) * len(MIRROR_UA))
    check_temps(mirror, [temp for temp in FIT_TEMPS for _ in MIRROR_UA], "mirror.txt")
    supplies = SUPPLIES_V + (corner_vdd,)
    ops = read_records(run / "supply.txt", ("temp_c", "vdd_v", "iramp_ua", "vr_mv", "startup_vgs_mv", "copy_ua"),
                       len(FIT_TEMPS) * len(supplies))
    check_runs_match(ops, [(temp, supply) for temp in FIT_TEMPS for supply in supplies], ("temp_c", "vdd_v"),
                     "supply.txt")
    for record in current + ops:
        where = f"operating point at {record['temp_c']:g} C" + (f", {record['vdd_v']:g} V" if "vdd_v" in record else "")
        allan.check_bias(record["vr_mv"], where)
        if record["startup_vgs_mv"] >= STARTUP_OFF_MV:
            raise BenchError(f"{where}: the start-up device is on")

    # the oscillator in IFORCE mode: the fit's grid, the checks, and normal mode's bias current at
    # every supply
    biases = bias_currents(current, fit_mirror(mirror))
    run = run_spice(folder, "deadtime", compose(BENCH / "deadtime.sp", header, netlist,
                                                params={BIAS_PARAMS[temp]: biases[temp] for temp in FIT_TEMPS}))
    expected, (grid_count, check_count, _) = expected_forced(corner_vdd, biases)
    forced = read_records(run / "deadtime.txt",
                          ("temp_c", "force_ua", "vdd_v", "pin_ua", "period_ns", "slope_v_per_us", "vref_v"),
                          len(expected))
    check_runs_match(forced, expected, ("temp_c", "force_ua", "vdd_v"), "deadtime.txt")
    fit_runs = forced[:grid_count]
    checks = forced[grid_count:grid_count + check_count]
    check_runs = [r for r in checks if r["force_ua"] in CHECK_UA]
    off_grid_runs = [r for r in checks if r["force_ua"] in OFF_GRID_UA]
    supply_runs = forced[grid_count + check_count:]

    # Allan deviation at the full and short window from the noise bench's own deck
    run = run_spice(folder, "noise", compose(ROOT / "benches" / "noise.sp", header, netlist))
    noise_figures = dict(allan.measure(run))
    sigma_long = noise_figures["sigma_y"]
    sigma_short, sigma_check = allan.sigma_y_at(run, [SHORT_WINDOW_S, WINDOW_S])
    if abs(sigma_check - sigma_long) > 1e-9 * sigma_long:
        raise BenchError(f"allan.py gives {sigma_long:g} and {sigma_check:g} at one tau")
    white, flicker = noise_levels(sigma_short, sigma_long)

    vref = float(np.mean([r["vref_v"] for r in fit_runs]))
    params, fit = fit_model(current, mirror, fit_runs, ops, supply_runs, corner_vdd, white, flicker)

    # whole transistor oscillator in normal mode at the corner's supply and at both ends of the range
    lengths = run_lengths(params, vref, corner_vdd)
    run = run_spice(folder, "osc", compose(BENCH / "osc.sp", header, netlist,
                                           params=dict(zip(("osc_stop_cold", "osc_stop_room", "osc_stop_hot"), lengths))))
    expected = expected_osc(corner_vdd)
    osc = read_records(run / "osc.txt", ("temp_c", "vdd_v", "freq_mhz"), len(expected))
    check_runs_match(osc, expected, ("temp_c", "vdd_v"), "osc.txt")
    measured = {(r["temp_c"], round(r["vdd_v"], 3)): r["freq_mhz"] * 1e6 for r in osc}
    transistor = [measured[(temp, round(corner_vdd, 3))] for temp in FIT_TEMPS]
    supply_points = [(temp, supply) for temp in FIT_TEMPS for supply in (SUPPLY_LOW_V, SUPPLY_HIGH_V)]

    # the model
    points = [(0, temp, corner_vdd, 0.0) for temp in FIT_TEMPS]
    points += [(0, corner_temp - 5, corner_vdd, 0.0), (0, corner_temp + 5, corner_vdd, 0.0)]
    points += [(0, temp, supply, 0.0) for temp, supply in supply_points]
    points += [(1, r["temp_c"], corner_vdd, r["pin_ua"] * 1e-6) for r in check_runs + off_grid_runs]
    out = run_model(folder, params, corner_temp, vref, seed, points)
    supply_cases = run_supply_cases(folder, params)
    freqs = [hz for *_, hz in out["freqs"]]
    model = freqs[0:3]
    low, high = freqs[3:5]
    model_supply = dict(zip(supply_points, freqs[5:5 + len(supply_points)]))
    model_forced = freqs[5 + len(supply_points):]
    model_checks = list(zip(check_runs + off_grid_runs, model_forced))

    local_slope = allan.fractional_slope(low, high, corner_temp - 5, corner_temp + 5)
    slope_model = chord_slope(*model)
    slope_transistor = chord_slope(*transistor)
    curvature = read_curvature()
    quantization = quantization_rms(out["sweep"], out["swept"])
    start_ns, end_ns, ramp_count = out["ramp_window"]
    ramp_expected = ramp_integral(out["ramp_steps"], start_ns, end_ns)
    allan_short = allan_from_phase(out["allan_short"], out["allan_rate"], SHORT_WINDOW_S)
    allan_long = allan_from_phase(out["allan_long"], out["allan_rate"], WINDOW_S)
    supply_pairs = [(model_supply[point], measured[(point[0], round(point[1], 3))]) for point in supply_points]
    residuals = [value for temp in FIT_TEMPS for value in fit["residuals"][temp]]

    printed = [
        ("f27_error_pct", relative_error_pct(model[1], transistor[1])),
        ("noise_c_rms", conversion_noise_c(out["counts"], out["allan_rate"], local_slope)),
        ("slope_error_pct", relative_error_pct(slope_model, slope_transistor)),
        ("normal_error_pct", worst_error_pct(list(zip(model, transistor)))),
        ("forced_error_pct", worst_error_pct([(hz, 1e9 / r["period_ns"]) for r, hz in model_checks
                                              if r in check_runs])),
        ("offgrid_error_pct", worst_error_pct([(hz, 1e9 / r["period_ns"]) for r, hz in model_checks
                                               if r in off_grid_runs])),
        ("supply_error_pct", worst_error_pct(supply_pairs)),
        ("deadtime_residual_pct", 100 * max(abs(value) for value in residuals)),
        ("ramp_error_counts", abs(ramp_count - ramp_expected)),
        ("vdd_check_failures", supply_cases["failures"]),
        ("vdd_low_edges", supply_cases["low_edges"]),
        ("vdd_low_missed_err", supply_cases["missed_err"]),
        ("vdd_errors", supply_cases["errors"]),
        ("vdd_power_up_errors", supply_cases["power_up_errors"]),
        ("allan_error_pct", worst_error_pct([(allan_short, sigma_short), (allan_long, sigma_long)])),
        ("f27_model_mhz", model[1] / 1e6),
        ("f27_transistor_mhz", transistor[1] / 1e6),
        ("f_low_error_pct", relative_error_pct(model[0], transistor[0])),
        ("f_high_error_pct", relative_error_pct(model[2], transistor[2])),
    ]
    for record, hz in model_checks:
        printed.append((f"forced_{current_label(record['force_ua'])}ua_{record['temp_c']:.0f}c_error_pct",
                        relative_error_pct(hz, 1e9 / record["period_ns"])))
    for (temp, supply), (hz, reference) in zip(supply_points, supply_pairs):
        side = "low" if supply == SUPPLY_LOW_V else "high"
        printed.append((f"supply_{side}_{temperature_label(temp)}_error_pct", relative_error_pct(hz, reference)))
    slope_errors = []
    for temp in FIT_TEMPS:
        nominal = measured[(temp, round(corner_vdd, 3))]
        slope = supply_slope(measured[(temp, SUPPLY_LOW_V)], measured[(temp, SUPPLY_HIGH_V)], nominal)
        slope_of_model = supply_slope(model_supply[(temp, SUPPLY_LOW_V)], model_supply[(temp, SUPPLY_HIGH_V)],
                                      model[FIT_TEMPS.index(temp)])
        printed.append((f"supply_slope_{temperature_label(temp)}_pct_per_v", 100 * slope))
        slope_errors.append(100 * abs(slope_of_model - slope))
    printed.append(("supply_slope_error_pct_per_v", max(slope_errors)))
    printed += [
        ("slope_model_pct_per_c", 100 * slope_model),
        ("slope_transistor_pct_per_c", 100 * slope_transistor),
        ("trimmed_27_model_c", trimmed_temperature(*model, curvature)),
        ("trimmed_27_transistor_c", trimmed_temperature(*transistor, curvature)),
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
    ]
    for temp in FIT_TEMPS:
        charge, fixed, delay, fall = fit["terms"][temp]
        label = temperature_label(temp)
        printed += [(f"dead_charge_{label}_fc", charge * 1e15), (f"dead_time_{label}_ns", fixed * 1e9),
                    (f"dead_delay_{label}_ns", delay * 1e9), (f"dead_fall_{label}_ns", fall * 1e9)]
    printed += [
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
    print("* model: normal mode at every supply and the IFORCE runs at 0 and 65 C are checks that the fit"
          " does not use; the ramp check runs with noise off")
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
