#!/usr/bin/env python3
"""Temperature-equivalent Allan deviation of the sensor from the noise bench's spectra."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

TAU = 2**16 / 16e6
BOLTZMANN = 1.380649e-23

# The integral is exact up to this many 1/tau, then uses the mean of sin^4, 3/8.
EXACT_SPAN = 64
POINTS_PER_FRINGE = 64
LOG_POINTS_PER_DECADE = 200
EXTRAPOLATED_DECADES = 4

# device noise vectors that ngspice splits into generators
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}
FLICKER = "1overf"

# lowest share printed on its own line, in %
PRINTED_SHARE = 0.05

OP_NAMES = ("temp_c", "vdd_v", "vref_v", "iramp_ua", "vr_mv", "startup_vgs_mv", "temp_low_c", "temp_high_c")
# Bias drop across the resistor, in mV. Under 50 mV the bias never started, and far above it sits in a false operating point.
VR_RANGE_MV = (50.0, 300.0)
# Off means at least 0.25 V under the lowest nfet_01v8 threshold of the corners, 0.47 V at ff.
STARTUP_OFF_MV = 200.0


class BenchError(Exception):
    pass


def _finite(values, what):
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{what}: a value is NaN or infinite")


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    _finite(table, str(path))
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def check_densities(columns, path):
    if any(np.any(values < 0) for name, values in columns.items() if name.endswith("noise_spectrum") or name.startswith("onoise")):
        raise BenchError(f"{path}: a noise density is negative")


def read_values(path, names):
    """The 'name = number' lines that ngspice's print wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: unreadable line {line.strip()!r}")
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"{path}: {match[1]} is not a number") from None
    if absent := [name for name in names if name not in found]:
        raise BenchError(f"{path}: no value for {', '.join(absent)}")
    _finite(np.array(list(found.values())), str(path))
    return found


def check_grid(freq, tau=TAU):
    if len(freq) < 10 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError("the frequency grid must hold ten or more positive, rising points")
    if freq[0] > 0.1 / tau:
        raise BenchError(f"the grid starts at {freq[0]:g} Hz, above 0.1/tau = {0.1 / tau:g} Hz")
    if freq[-1] < 1e4 / tau:
        raise BenchError(f"the grid ends at {freq[-1]:g} Hz, below 1e4/tau = {1e4 / tau:g} Hz")


def low_slope(freq, density):
    """Log-log slope of the lowest decade, for the extrapolation below the grid."""
    top = max(int(np.searchsorted(freq, 10 * freq[0])), 1)
    if density[0] <= 0 or density[top] <= 0:
        return 0.0
    slope = math.log(density[top] / density[0]) / math.log(freq[top] / freq[0])
    # Steeper than 1/f^3 the variance diverges, so cap it where the extrapolation is still finite.
    return min(max(slope, -2.5), 0.0)


def _kernel(f, tau):
    x = math.pi * f * tau
    return 2 * np.sin(x) ** 4 / x**2


def allan_weights(freq, tau=TAU, slope=0.0):
    """Weights w with sigma_y^2 = w . S_y for any density S_y on the grid.

    S_y is taken linear in ln f between points, as a power law of the given slope below the grid and flat above it.
    """
    check_grid(freq, tau)
    log_freq = np.log(freq)
    weights = np.zeros(len(freq))

    # inside the grid: log points to 1/tau, linear points to EXACT_SPAN/tau, log points with the mean kernel above
    low = np.geomspace(freq[0], 1 / tau, max(int(LOG_POINTS_PER_DECADE * math.log10(1 / (tau * freq[0]))), 2))
    middle = np.linspace(1 / tau, EXACT_SPAN / tau, POINTS_PER_FRINGE * (EXACT_SPAN - 1) + 1)
    high = np.geomspace(EXACT_SPAN / tau, freq[-1], max(int(LOG_POINTS_PER_DECADE * math.log10(freq[-1] * tau / EXACT_SPAN)), 2))
    for points, kernel in ((low, _kernel(low, tau)), (middle, _kernel(middle, tau)), (high, 0.75 / (math.pi * high * tau) ** 2)):
        step = np.zeros(len(points))
        step[:-1] += np.diff(points) / 2
        step[1:] += np.diff(points) / 2
        index = np.clip(np.searchsorted(freq, points, side="right") - 1, 0, len(freq) - 2)
        share = (np.log(points) - log_freq[index]) / (log_freq[index + 1] - log_freq[index])
        weights += np.bincount(index, step * kernel * (1 - share), len(freq))
        weights += np.bincount(index + 1, step * kernel * share, len(freq))

    # below the grid
    below = np.geomspace(freq[0] * 10.0**-EXTRAPOLATED_DECADES, freq[0], LOG_POINTS_PER_DECADE * EXTRAPOLATED_DECADES)
    weights[0] += trapezoid(_kernel(below, tau) * (below / freq[0]) ** slope, below)

    # above the grid, the mean kernel integrated to infinity
    weights[-1] += 0.75 / (math.pi**2 * tau**2 * freq[-1])
    return weights


def allan_variance(freq, density, tau=TAU, slope=None):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    _finite(density, "density")
    if np.any(density < 0):
        raise BenchError("a noise density is negative")
    return float(allan_weights(freq, tau, low_slope(freq, density) if slope is None else slope) @ density)


def device_spectra(columns, flicker_only=False):
    """{device path: power density} from ngspice's per-device noise vectors.

    A device's total is the vector that its generators extend by '.NAME' or '_NAME'. The path drops ngspice's
    leading type letter and the kit's element inside its subcircuit, so the two halves of a poly resistor add up.
    """
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    totals, generators = [], {}
    for name in names:
        cut = max(name.rfind("."), name.rfind("_"))
        if name[cut + 1:] in GENERATORS and name[:cut] in columns:
            generators.setdefault(name[:cut], []).append(name)
        else:
            totals.append(name)
    if not totals:
        raise BenchError("no per-device noise vectors")
    spectra = {}
    for name in totals:
        if flicker_only:
            parts = [part for part in generators.get(name, []) if part.endswith(FLICKER)]
            power = sum((columns[part] ** 2 for part in parts), np.zeros(len(columns[name])))
        else:
            power = columns[name] ** 2
        words = re.sub(r"^onoise[._]", "", name).split(".")
        path = ".".join(words[1:-1]) if len(words) > 2 else words[-1]
        spectra[path] = spectra.get(path, 0) + power
    return spectra


def check_sum(columns, spectra, what):
    total = columns["onoise_spectrum"] ** 2
    summed = sum(spectra.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise BenchError(f"{what}: the devices' noise does not add up to onoise_spectrum")


def edge_times(time, volts, level):
    rising = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    return time[rising] + (level - volts[rising]) * (time[rising + 1] - time[rising]) / (volts[rising + 1] - volts[rising])


def frequency(time, volts, level, skip=3, least=8):
    """Mean frequency from a straight-line fit of the rising edges after the first few."""
    edges = edge_times(np.asarray(time), np.asarray(volts), level)[skip:]
    if len(edges) < least + 1:
        raise BenchError(f"the oscillator gave {len(edges)} edges after the first {skip}, fewer than {least + 1}")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if period <= 0:
        raise BenchError("the oscillator edges do not advance")
    return 1 / period


def fractional_slope(freq_low, freq_high, temp_low, temp_high):
    """(1/f) df/dT per C. Noise is divided by it, so a slope that is not positive fails."""
    slope = (freq_high - freq_low) / ((temp_high - temp_low) * (freq_high + freq_low) / 2)
    if not slope > 0:
        raise BenchError(f"the frequency does not rise with temperature ({freq_low:g} Hz at {temp_low:g} C, {freq_high:g} Hz at {temp_high:g} C)")
    return slope


def noise_bandwidth(freq, gain):
    """Equivalent noise bandwidth of a gain curve, with a single-pole roll-off past the grid."""
    relative = (np.asarray(gain) / gain[0]) ** 2
    return float(trapezoid(relative, freq) + relative[-1] * freq[-1])


def white_density(freq, total, flicker, tau=TAU):
    """Input-referred white density: the total less its flicker generators, median over 1e3/tau to 1e4/tau."""
    band = (freq >= 1e3 / tau) & (freq <= 1e4 / tau)
    if np.count_nonzero(band) < 3:
        raise BenchError("too few points between 1e3/tau and 1e4/tau for the white noise")
    white = float(np.median(total[band] - flicker[band]))
    if not white > 0:
        raise BenchError("the comparator's white noise is not positive")
    return white


def jitter_variance(white, bandwidth, freq, vref, current, temp_c, tau=TAU):
    """sigma_y^2 of a timing error that is new in every period: comparator white noise and kT/C at reset.

    The ramp slope is taken as VREF f, as if the whole period ramped, which makes the error a little larger.
    """
    slope = freq * vref
    reset = BOLTZMANN * (temp_c + 273.15) * slope / current
    sigma_t_squared = (white * bandwidth + reset) / slope**2
    return sigma_t_squared * freq / tau


def figure_name(text):
    return re.sub(r"\W", "_", text).strip("_").lower()


def check_bias(vr_mv, where):
    if not VR_RANGE_MV[0] <= vr_mv <= VR_RANGE_MV[1]:
        raise BenchError(f"{where}: the bias is not at its operating point, {vr_mv:g} mV across the resistor")


def measure(folder):
    """Figures of one run, as (name, value) pairs."""
    folder = Path(folder)
    op = read_values(folder / "noise_op.txt", OP_NAMES)
    check_bias(op["vr_mv"], "noise_op.txt")
    if op["startup_vgs_mv"] >= STARTUP_OFF_MV:
        raise BenchError(f"the start-up device is still on, Vgs {op['startup_vgs_mv']:g} mV")
    if stray := [name for name, volts in op.items() if name.startswith("node_") and not -0.1 <= volts <= op["vdd_v"] + 0.1]:
        raise BenchError(f"false operating point, outside the rails: {', '.join(stray)}")
    current = op["iramp_ua"] * 1e-6
    if not current > 0:
        raise BenchError(f"no current into RAMP ({op['iramp_ua']:g} uA)")

    # ramp current, every generator
    ramp = read_columns(folder / "noise_ramp.dat")
    check_densities(ramp, "noise_ramp.dat")
    ramp_freq = ramp["frequency"]
    ramp_devices = device_spectra(ramp)
    check_sum(ramp, ramp_devices, "noise_ramp.dat")
    ramp_weights = allan_weights(ramp_freq, TAU, low_slope(ramp_freq, ramp["onoise_spectrum"] ** 2))

    # comparator, flicker generators only, input-referred
    comparator = read_columns(folder / "noise_cmp.dat")
    check_densities(comparator, "noise_cmp.dat")
    cmp_freq = comparator["frequency"]
    if np.any(comparator["inoise_spectrum"] <= 0):
        raise BenchError("noise_cmp.dat: the input-referred noise is not positive")
    gain = comparator["onoise_spectrum"] / comparator["inoise_spectrum"]
    check_sum(comparator, device_spectra(comparator), "noise_cmp.dat")
    cmp_flicker = {path: power / gain**2 for path, power in device_spectra(comparator, flicker_only=True).items()}
    flicker_total = sum(cmp_flicker.values())
    cmp_weights = allan_weights(cmp_freq, TAU, low_slope(cmp_freq, flicker_total))

    vref = op["vref_v"]
    shares = {}
    for path, power in ramp_devices.items():
        shares["ramp_" + figure_name(path)] = float(ramp_weights @ power) / current**2
    for path, power in cmp_flicker.items():
        shares["cmp_" + figure_name(path)] = float(cmp_weights @ power) / vref**2

    # white timing error at the corner's frequency
    level = op["vdd_v"] / 2
    low, high = read_columns(folder / "noise_osc_low.dat"), read_columns(folder / "noise_osc_high.dat")
    for name, run in (("noise_osc_low.dat", low), ("noise_osc_high.dat", high)):
        check_bias(1000 * float(np.mean(run["vres"][len(run["time"]) // 4:])), name)
    freq_low = frequency(low["time"], low["v(osc)"], level)
    freq_high = frequency(high["time"], high["v(osc)"], level)
    slope = fractional_slope(freq_low, freq_high, op["temp_low_c"], op["temp_high_c"])
    freq = (freq_low + freq_high) / 2
    white = white_density(cmp_freq, comparator["inoise_spectrum"] ** 2, flicker_total)
    bandwidth = noise_bandwidth(cmp_freq, gain)
    shares["jitter"] = jitter_variance(white, bandwidth, freq, vref, current, op["temp_c"])

    variance = sum(shares.values())
    ramp_variance = sum(value for name, value in shares.items() if name.startswith("ramp_"))
    cmp_variance = sum(value for name, value in shares.items() if name.startswith("cmp_"))
    sigma_y = math.sqrt(variance)
    figures = [
        ("temp_c_rms", sigma_y / slope),
        ("sigma_y", sigma_y),
        ("sigma_y_ramp", math.sqrt(ramp_variance)),
        ("sigma_y_cmp_flicker", math.sqrt(cmp_variance)),
        ("sigma_y_jitter", math.sqrt(shares["jitter"])),
        ("local_slope_pct_per_c", 100 * slope),
        ("local_freq_mhz", freq / 1e6),
        ("cmp_white_nv_rthz", 1e9 * math.sqrt(white)),
        ("cmp_bandwidth_mhz", bandwidth / 1e6),
    ]
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    shown = [(name, 100 * value / variance) for name, value in ranked if 100 * value / variance >= PRINTED_SHARE]
    rest = 100 - sum(value for _, value in shown)
    figures += [(f"share_{name}_pct", value) for name, value in shown] + [("share_rest_pct", max(rest, 0.0))]
    return figures


def sigma_y_at(folder, taus):
    """Allan deviation of the fractional frequency at each tau, from the files and terms of measure().

    The comparator's white density is read in measure()'s band whatever tau is, and the jitter term's
    variance scales as 1/tau.
    """
    folder = Path(folder)
    op = read_values(folder / "noise_op.txt", OP_NAMES)
    current, vref = op["iramp_ua"] * 1e-6, op["vref_v"]
    if not current > 0 or not vref > 0:
        raise BenchError(f"no current into RAMP ({op['iramp_ua']:g} uA) or no VREF ({vref:g} V)")

    ramp = read_columns(folder / "noise_ramp.dat")
    check_densities(ramp, "noise_ramp.dat")
    ramp_devices = device_spectra(ramp)
    check_sum(ramp, ramp_devices, "noise_ramp.dat")
    ramp_slope = low_slope(ramp["frequency"], ramp["onoise_spectrum"] ** 2)

    comparator = read_columns(folder / "noise_cmp.dat")
    check_densities(comparator, "noise_cmp.dat")
    if np.any(comparator["inoise_spectrum"] <= 0):
        raise BenchError("noise_cmp.dat: the input-referred noise is not positive")
    gain = comparator["onoise_spectrum"] / comparator["inoise_spectrum"]
    check_sum(comparator, device_spectra(comparator), "noise_cmp.dat")
    cmp_flicker = [power / gain**2 for power in device_spectra(comparator, flicker_only=True).values()]
    flicker_total = sum(cmp_flicker)
    cmp_slope = low_slope(comparator["frequency"], flicker_total)

    level = op["vdd_v"] / 2
    low, high = read_columns(folder / "noise_osc_low.dat"), read_columns(folder / "noise_osc_high.dat")
    freq = (frequency(low["time"], low["v(osc)"], level) + frequency(high["time"], high["v(osc)"], level)) / 2
    white = white_density(comparator["frequency"], comparator["inoise_spectrum"] ** 2, flicker_total)
    bandwidth = noise_bandwidth(comparator["frequency"], gain)

    deviations = []
    for tau in taus:
        ramp_weights = allan_weights(ramp["frequency"], tau, ramp_slope)
        cmp_weights = allan_weights(comparator["frequency"], tau, cmp_slope)
        variance = sum(float(ramp_weights @ power) for power in ramp_devices.values()) / current**2
        variance += sum(float(cmp_weights @ power) for power in cmp_flicker) / vref**2
        variance += jitter_variance(white, bandwidth, freq, vref, current, op["temp_c"], tau)
        deviations.append(math.sqrt(variance))
    return deviations


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("allan.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except BenchError as error:
        print(f"allan.py: {error}", file=sys.stderr)
        return 1
    print("* an estimate from .noise of the core and comparator, Allan deviation over one 4.096 ms window")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
