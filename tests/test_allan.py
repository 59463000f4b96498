"""Known-answer and failure tests of benches/allan.py."""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

# OpenBLAS spins a thread per core on import; benches run side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ALLAN = os.path.join(ROOT, "benches", "allan.py")
CASES = os.path.join(ROOT, "tests", "cases", "allan")

spec = importlib.util.spec_from_file_location("allan", ALLAN)
allan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(allan)

TAU = allan.TAU
GRID = np.logspace(-1, 8, 181)
KELVIN = 273.15

MOS = "onoise.m.{}.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.{}"


def run_allan(folder):
    result = subprocess.run([sys.executable, ALLAN, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" " + " ".join(names) + "\n")
        for row in rows:
            out.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def spectrum_columns(freq, devices, gain):
    """wrdata columns for per-device output densities {path: {generator: power}}, a MOS path with generators."""
    columns = {"frequency": freq}
    total = np.zeros(len(freq))
    for path, generators in devices.items():
        name = MOS.format(path)
        power = sum(generators.values())
        columns[name] = np.sqrt(power)
        for generator, part in generators.items():
            columns[f"{name}.{generator}"] = np.sqrt(part)
        total += power
    columns["onoise_spectrum"] = np.sqrt(total)
    columns["inoise_spectrum"] = np.sqrt(total) / gain
    return columns


def square_wave(freq, stop=16e-6, step=1e-9, vdd=1.8):
    time = np.arange(0, stop, step)
    return time, np.where((time * freq) % 1 < 0.3, vdd, 0.0)


class Case:
    """A synthetic run folder whose temp_c_rms is known in closed form."""

    current = 2.5e-6
    vref = 0.6
    temp_c = 27.0
    flicker_current = 4e-22  # A^2, S_I = h / f
    white_current = 3e-25  # A^2/Hz
    flicker_cmp = 6e-10  # V^2 input-referred at 1 Hz
    white_cmp = 4.5e-15  # V^2/Hz input-referred
    gain_dc = 36.0
    pole = 20e6
    freq_low = 1.90e6
    freq_high = 1.98e6
    grid = GRID

    def write(self, folder):
        with open(os.path.join(folder, "noise_op.txt"), "w") as out:
            for name, value in (("temp_c", self.temp_c), ("vdd_v", 1.8), ("vref_v", self.vref), ("iramp_ua", self.current * 1e6),
                                ("vr_mv", 150.0), ("startup_vgs_mv", 35.0), ("node_st_v", 0.035), ("node_vn_v", 0.89),
                                ("temp_low_c", self.temp_c - 5), ("temp_high_c", self.temp_c + 5)):
                out.write(f"{name} = {value:.10e}\n")

        grid = self.grid
        ramp = {"xbias.xpa": {"1overf": self.flicker_current / grid, "id": np.full(len(grid), self.white_current)}}
        write_columns(os.path.join(folder, "noise_ramp.dat"), spectrum_columns(grid, ramp, 1e-9))

        gain = self.gain_dc / np.sqrt(1 + (grid / self.pole) ** 2)
        comparator = {"xcmp.xn1": {"1overf": self.flicker_cmp / grid * gain**2, "id": self.white_cmp * gain**2}}
        write_columns(os.path.join(folder, "noise_cmp.dat"), spectrum_columns(grid, comparator, gain))

        for name, freq in (("noise_osc_low.dat", self.freq_low), ("noise_osc_high.dat", self.freq_high)):
            time, volts = square_wave(freq)
            write_columns(os.path.join(folder, name), {"time": time, "v(osc)": volts, "vres": np.full(len(time), 0.15)})

    def expected(self, tau=TAU):
        ramp = (2 * math.log(2) * self.flicker_current + self.white_current / (2 * tau)) / self.current**2
        cmp = 2 * math.log(2) * self.flicker_cmp / self.vref**2
        freq = (self.freq_low + self.freq_high) / 2
        slope_volts = freq * self.vref
        bandwidth = math.pi / 2 * self.pole
        reset = allan.BOLTZMANN * (self.temp_c + KELVIN) * slope_volts / self.current
        jitter = (self.white_cmp * bandwidth + reset) / slope_volts**2 * freq / tau
        slope = (self.freq_high - self.freq_low) / (10 * freq)
        return math.sqrt(ramp + cmp + jitter) / slope, ramp, cmp, jitter


class KnownAnswers(unittest.TestCase):
    def test_white(self):
        height = 3e-12
        self.assertAlmostEqual(allan.allan_variance(GRID, np.full(len(GRID), height)) / (height / (2 * TAU)), 1, delta=0.005)

    def test_flicker(self):
        height = 2e-10
        self.assertAlmostEqual(allan.allan_variance(GRID, height / GRID) / (2 * math.log(2) * height), 1, delta=0.005)

    def test_random_walk(self):
        height = 1e-9
        self.assertAlmostEqual(allan.allan_variance(GRID, height / GRID**2) / (2 * math.pi**2 / 3 * height * TAU), 1, delta=0.01)

    def test_random_walk_from_the_lowest_grid_allowed(self):
        # Here a third of the answer lies below the grid and comes from the extrapolation.
        freq = np.geomspace(0.1 / TAU, 1e8, 200)
        height = 1e-9
        self.assertAlmostEqual(allan.allan_variance(freq, height / freq**2) / (2 * math.pi**2 / 3 * height * TAU), 1, delta=0.01)

    def test_coarse_grid_within_two_percent(self):
        freq = np.logspace(-1, 8, 46)
        height = 2e-10
        self.assertAlmostEqual(allan.allan_variance(freq, height / freq) / (2 * math.log(2) * height), 1, delta=0.02)

    def test_white_phase_noise(self):
        # S_y = h2 f^2 up to f_h gives 3 h2 f_h / (4 pi^2 tau^2).
        freq = np.logspace(-1, 8, 1801)
        height, corner = 1e-24, 1e7
        density = np.where(freq <= corner, height * freq**2, 0)
        expected = 3 * height * corner / (4 * math.pi**2 * TAU**2)
        self.assertAlmostEqual(allan.allan_variance(freq, density, slope=0) / expected, 1, delta=0.01)

    def test_white_above_the_grid(self):
        # White noise above f_a alone gives 3 h0 / (4 pi^2 tau^2 f_a); a tenth of it lies past the grid.
        freq = np.logspace(-1, 8, 1801)
        height, corner = 1e-12, 1e7
        density = np.where(freq >= corner, height, 0)
        expected = 3 * height / (4 * math.pi**2 * TAU**2 * corner)
        self.assertAlmostEqual(allan.allan_variance(freq, density, slope=0) / expected, 1, delta=0.02)

    def test_double_density_shows(self):
        height = 2e-10
        ratio = allan.allan_variance(GRID, 2 * height / GRID) / (2 * math.log(2) * height)
        self.assertGreater(abs(ratio - 1), 0.5)

    def test_shares_add_up(self):
        parts = [1e-10 / GRID, np.full(len(GRID), 1e-13), 3e-9 / GRID**1.5]
        total = sum(parts)
        weights = allan.allan_weights(GRID, TAU, allan.low_slope(GRID, total))
        self.assertAlmostEqual(sum(weights @ part for part in parts) / (weights @ total), 1, delta=1e-12)

    def test_noise_bandwidth_of_one_pole(self):
        pole = 1e6
        gain = 50 / np.sqrt(1 + (GRID / pole) ** 2)
        self.assertAlmostEqual(allan.noise_bandwidth(GRID, gain) / (math.pi / 2 * pole), 1, delta=0.01)

    def test_jitter(self):
        freq, vref, current, white, bandwidth = 2e6, 0.6, 2.5e-6, 4e-15, 2e7
        slope = freq * vref
        sigma_t_squared = (white * bandwidth + allan.BOLTZMANN * 300.15 * slope / current) / slope**2
        self.assertAlmostEqual(allan.jitter_variance(white, bandwidth, freq, vref, current, 27) / (sigma_t_squared * freq / TAU), 1, delta=1e-9)
        self.assertGreater(allan.jitter_variance(2 * white, bandwidth, freq, vref, current, 27) / (sigma_t_squared * freq / TAU), 1.9)

    def test_frequency_of_square_wave(self):
        time, volts = square_wave(1.95e6)
        self.assertAlmostEqual(allan.frequency(time, volts, 0.9) / 1.95e6, 1, delta=1e-4)

    def test_rising_edges_only(self):
        # A 30% duty cycle puts falling edges 0.3 periods after rising ones; mixing them would halve the period.
        time, volts = square_wave(1e6)
        edges = allan.edge_times(time, volts, 0.9)
        self.assertAlmostEqual(float(np.median(np.diff(edges))), 1e-6, delta=1e-9)
        phase = edges[1] % 1e-6
        self.assertLess(min(phase, 1e-6 - phase), 2e-9)

    def test_slope_both_orders(self):
        self.assertAlmostEqual(allan.fractional_slope(1.9e6, 2.0e6, 22, 32), 0.1e6 / (10 * 1.95e6))
        with self.assertRaises(allan.BenchError):
            allan.fractional_slope(2.0e6, 1.9e6, 22, 32)

    def test_white_density(self):
        total = 5e-10 / GRID + 4e-15
        flicker = 5e-10 / GRID
        self.assertAlmostEqual(allan.white_density(GRID, total, flicker) / 4e-15, 1, delta=1e-6)


class Devices(unittest.TestCase):
    def columns(self):
        ones = np.ones(4)
        return {
            "frequency": ones, "onoise_spectrum": np.sqrt(14) * ones, "inoise_spectrum": ones,
            MOS.format("xbias.xpa"): 2 * ones, MOS.format("xbias.xpa") + ".1overf": np.sqrt(3) * ones, MOS.format("xbias.xpa") + ".id": ones,
            RESISTOR.format("xbias.xr1.rbody"): 2 * ones, RESISTOR.format("xbias.xr1.rbody") + "_thermal": 2 * ones,
            RESISTOR.format("xbias.xr1.rhead"): ones, RESISTOR.format("xbias.xr1.rhead") + "_1overf": 0 * ones,
            "onoise_rsup": 2 * ones, "onoise_rsup_thermal": 2 * ones,
            MOS.format("xcmp.xn1_a"): ones,
        }

    def test_paths_and_halves(self):
        spectra = allan.device_spectra(self.columns())
        self.assertEqual(set(spectra), {"xbias.xpa", "xbias.xr1", "rsup", "xcmp.xn1_a"})
        self.assertAlmostEqual(spectra["xbias.xr1"][0], 5)
        self.assertAlmostEqual(spectra["xbias.xpa"][0], 4)

    def test_flicker_generators(self):
        spectra = allan.device_spectra(self.columns(), flicker_only=True)
        self.assertAlmostEqual(spectra["xbias.xpa"][0], 3)
        self.assertAlmostEqual(spectra["xbias.xr1"][0], 0)
        self.assertAlmostEqual(spectra["xcmp.xn1_a"][0], 0)

    def test_sum_checked(self):
        columns = self.columns()
        allan.check_sum(columns, allan.device_spectra(columns), "case")
        columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
        with self.assertRaises(allan.BenchError):
            allan.check_sum(columns, allan.device_spectra(columns), "case")


class Inputs(unittest.TestCase):
    def test_grid_too_short(self):
        for freq in (np.logspace(2, 8, 121), np.logspace(-1, 6, 141)):
            with self.assertRaises(allan.BenchError):
                allan.allan_variance(freq, np.ones(len(freq)))

    def test_grid_not_rising(self):
        freq = GRID.copy()
        freq[[10, 11]] = freq[[11, 10]]
        with self.assertRaises(allan.BenchError):
            allan.allan_variance(freq, np.ones(len(freq)))

    def test_negative_or_nan_density(self):
        for bad in (-1.0, math.nan):
            density = np.ones(len(GRID))
            density[5] = bad
            with self.assertRaises(allan.BenchError):
                allan.allan_variance(GRID, density)

    def test_garbled_files(self):
        for name in ("short_row.dat", "word.dat", "nan.dat", "one_row.dat"):
            with self.assertRaises(allan.BenchError, msg=name):
                allan.read_columns(os.path.join(CASES, name))
        with self.assertRaises(allan.BenchError):
            allan.read_values(os.path.join(CASES, "op_garbled.txt"), ())
        with self.assertRaises(allan.BenchError):
            allan.read_columns(os.path.join(CASES, "absent.dat"))

    def test_first_edges_skipped(self):
        # The first periods after the operating point are longer; they must not bias the fit.
        edges = np.concatenate([[0, 0.7e-6, 1.4e-6], 1.4e-6 + 0.5e-6 * np.arange(1, 25)])
        time = np.arange(0, edges[-1] + 0.2e-6, 1e-9)
        volts = np.zeros(len(time))
        for start in edges:
            volts[(time >= start) & (time < start + 0.1e-6)] = 1.8
        self.assertAlmostEqual(allan.frequency(time, volts, 0.9) / 2e6, 1, delta=1e-4)

    def test_too_few_edges(self):
        time, volts = square_wave(0.5e6)
        with self.assertRaises(allan.BenchError):
            allan.frequency(time, volts, 0.9)


class WholeRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="allan-")
        Case().write(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_figure(self):
        code, figures, error = run_allan(self.folder)
        self.assertEqual(code, 0, error)
        expected, ramp, cmp, jitter = Case().expected()
        self.assertAlmostEqual(figures["temp_c_rms"] / expected, 1, delta=0.01)
        self.assertAlmostEqual(figures["sigma_y_ramp"] ** 2 / ramp, 1, delta=0.01)
        self.assertAlmostEqual(figures["sigma_y_cmp_flicker"] ** 2 / cmp, 1, delta=0.01)
        self.assertAlmostEqual(figures["sigma_y_jitter"] ** 2 / jitter, 1, delta=0.02)
        shares = [value for name, value in figures.items() if name.startswith("share_")]
        self.assertAlmostEqual(sum(shares), 100, delta=1e-3)
        self.assertAlmostEqual(figures["share_ramp_xbias_xpa_pct"], 100 * ramp / (ramp + cmp + jitter), delta=0.1)

    def test_shares_ranked_in_both_orders(self):
        for first, second in ((1e-22, 4e-22), (4e-22, 1e-22)):
            ramp = {"xbias.xpa": {"1overf": first / GRID}, "xbias.xpb": {"1overf": second / GRID}}
            write_columns(os.path.join(self.folder, "noise_ramp.dat"), spectrum_columns(GRID, ramp, 1e-9))
            code, figures, error = run_allan(self.folder)
            self.assertEqual(code, 0, error)
            names = [name for name in figures if name.startswith("share_ramp")]
            self.assertEqual(names[0], "share_ramp_xbias_xpb_pct" if second > first else "share_ramp_xbias_xpa_pct")
            self.assertAlmostEqual(figures["share_ramp_xbias_xpa_pct"] / figures["share_ramp_xbias_xpb_pct"], first / second, delta=1e-3)

    def test_swapped_temperatures_fail(self):
        os.rename(os.path.join(self.folder, "noise_osc_low.dat"), os.path.join(self.folder, "swap"))
        os.rename(os.path.join(self.folder, "noise_osc_high.dat"), os.path.join(self.folder, "noise_osc_low.dat"))
        os.rename(os.path.join(self.folder, "swap"), os.path.join(self.folder, "noise_osc_high.dat"))
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_file_fails(self):
        for name in ("noise_op.txt", "noise_ramp.dat", "noise_cmp.dat", "noise_osc_low.dat"):
            folder = tempfile.mkdtemp(prefix="allan-")
            try:
                Case().write(folder)
                os.remove(os.path.join(folder, name))
                code, figures, _ = run_allan(folder)
                self.assertNotEqual(code, 0, name)
                self.assertEqual(figures, {}, name)
            finally:
                shutil.rmtree(folder)

    def test_garbled_spectrum_fails(self):
        path = os.path.join(self.folder, "noise_cmp.dat")
        with open(path) as text:
            lines = text.readlines()
        lines[40] = lines[40].replace("e", "x", 1)
        with open(path, "w") as text:
            text.writelines(lines)
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_negative_density_fails(self):
        path = os.path.join(self.folder, "noise_ramp.dat")
        with open(path) as text:
            lines = text.readlines()
        words = lines[60].split()
        words[3] = "-" + words[3]
        lines[60] = " " + " ".join(words) + "\n"
        with open(path, "w") as text:
            text.writelines(lines)
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_dead_bias_fails(self):
        path = os.path.join(self.folder, "noise_op.txt")
        with open(path) as text:
            body = text.read().replace("vr_mv = 1.5000000000e+02", "vr_mv = 1.0000000000e+00")
        with open(path, "w") as text:
            text.write(body)
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_startup_on_fails(self):
        path = os.path.join(self.folder, "noise_op.txt")
        with open(path) as text:
            body = text.read().replace("startup_vgs_mv = 3.5000000000e+01", "startup_vgs_mv = 3.0000000000e+02")
        with open(path, "w") as text:
            text.write(body)
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_false_operating_point_fails(self):
        with open(os.path.join(self.folder, "noise_op.txt"), "a") as text:
            text.write("node_st_v = 3.2000000000e+02\n")
        code, figures, _ = run_allan(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_no_folder_fails(self):
        code, figures, _ = run_allan(os.path.join(self.folder, "absent"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})



class ShortTau(unittest.TestCase):
    """sigma_y_at, the Allan deviation at other taus from the same files."""

    short = 2**8 / 16e6

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="allan-")
        self.case = Case()
        self.case.grid = np.logspace(-1, 9, 201)
        self.case.write(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_full_window_equals_measure(self):
        figures = dict(allan.measure(self.folder))
        self.assertAlmostEqual(allan.sigma_y_at(self.folder, [TAU])[0] / figures["sigma_y"], 1, delta=1e-12)

    def test_known_deviation_at_16_us(self):
        _, ramp, cmp, jitter = self.case.expected(self.short)
        short, full = allan.sigma_y_at(self.folder, [self.short, TAU])
        self.assertAlmostEqual(short**2 / (ramp + cmp + jitter), 1, delta=0.02)
        # the white terms grow as 1/tau, so the short window is well above the full one
        _, ramp_full, cmp_full, jitter_full = self.case.expected()
        self.assertAlmostEqual(full**2 / (ramp_full + cmp_full + jitter_full), 1, delta=0.02)
        self.assertGreater(short / full, 2)

    def test_jitter_scales_as_one_over_tau(self):
        noisier = Case()
        noisier.grid = self.case.grid
        noisier.white_cmp *= 4
        folder = tempfile.mkdtemp(prefix="allan-")
        try:
            noisier.write(folder)
            louder = allan.sigma_y_at(folder, [self.short])[0] ** 2
        finally:
            shutil.rmtree(folder)
        base = allan.sigma_y_at(self.folder, [self.short])[0] ** 2
        _, _, _, jitter = self.case.expected(self.short)
        _, _, _, jitter_louder = noisier.expected(self.short)
        self.assertAlmostEqual((louder - base) / (jitter_louder - jitter), 1, delta=0.03)

    def test_grid_that_ends_too_low_fails(self):
        folder = tempfile.mkdtemp(prefix="allan-")
        try:
            Case().write(folder)
            with self.assertRaises(allan.BenchError):
                allan.sigma_y_at(folder, [self.short])
        finally:
            shutil.rmtree(folder)

    def test_missing_or_garbled_files_fail(self):
        os.remove(os.path.join(self.folder, "noise_osc_high.dat"))
        with self.assertRaises(allan.BenchError):
            allan.sigma_y_at(self.folder, [self.short])
        with open(os.path.join(self.folder, "noise_op.txt"), "a") as text:
            text.write("iramp_ua 2.5\n")
        with self.assertRaises(allan.BenchError):
            allan.sigma_y_at(self.folder, [TAU])


if __name__ == "__main__":
    unittest.main()
