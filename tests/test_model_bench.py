"""Known-answer and failure tests of the model bench's measurements, benches/model/run.py."""

import importlib.util
import math
import os
import re
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TEMPS = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)


def current_records(i27=2.5e-6, linear=4e-3, quadratic=2e-6, cubic=-3e-8):
    return [{"temp_c": t, "iramp_ua": 1e6 * i27 * (1 + linear * (t - 27) + quadratic * (t - 27) ** 2 + cubic * (t - 27) ** 3)}
            for t in TEMPS]


def mirror_records(gain=1.0004, offset=0.7e-9):
    return [{"temp_c": t, "force_ua": f, "iramp_ua": 1e6 * (gain * f * 1e-6 + offset)}
            for t in (-40.0, 27.0, 85.0) for f in (1.0, 5.0)]


# Q_dead, t0 and t_1uA at -40, 27 and 85 C for the synthetic IFORCE runs
CHARGES = {-40.0: 28e-15, 27.0: 33e-15, 85.0: 37e-15}
FIXED = {-40.0: -1.0e-9, 27.0: -1.4e-9, 85.0: -2.0e-9}
DELAYS = {-40.0: 25e-9, 27.0: 26e-9, 85.0: 25.5e-9}


def forced_records(capacitance=2.15e-12, gain=1.0004, offset=0.7e-9, charges=CHARGES, fixed=FIXED, delays=DELAYS,
                   vref=0.6):
    """IFORCE runs at 1, 3 and 5 uA that follow the model's law exactly, with the shunt's current on the pin."""
    records = []
    for temp in (-40.0, 27.0, 85.0):
        for force in (1.0, 3.0, 5.0):
            pin = force * 1e-6 * 1.01
            ramp = gain * pin + offset
            period = (capacitance * vref / ramp + charges[temp] / pin + fixed[temp]
                      + delays[temp] * (1e-6 / pin) ** 0.5)
            records.append({"temp_c": temp, "force_ua": force, "pin_ua": pin * 1e6, "period_ns": period * 1e9,
                            "slope_v_per_us": ramp / capacitance * 1e-6, "vref_v": vref})
    return records


MIRROR = {"gain": (1.0004, 0.0, 0.0), "offset": (0.7e-9, 0.0, 0.0)}
MIRROR_DOUBLED = {"gain": (2.0008, 0.0, 0.0), "offset": (1.4e-9, 0.0, 0.0)}
UNITY = {"gain": (1.0, 0.0, 0.0), "offset": (0.0, 0.0, 0.0)}


def fitted(**changes):
    return bench.fit_model(current_records(), mirror_records(), forced_records(**changes), 1.8, 0.005, 1e-12, 2e-5)


class Fits(unittest.TestCase):
    def test_cubic_recovers_its_coefficients(self):
        records = current_records()
        fit = bench.polynomial_about_27([r["temp_c"] for r in records], [r["iramp_ua"] * 1e-6 for r in records], 3)
        self.assertAlmostEqual(fit[0], 2.5e-6, delta=1e-12)
        self.assertAlmostEqual(fit[1], 4e-3, delta=1e-9)
        self.assertAlmostEqual(fit[2], 2e-6, delta=1e-11)
        self.assertAlmostEqual(fit[3], -3e-8, delta=1e-12)
        self.assertAlmostEqual(bench.polynomial_value(fit, 85.0), records[-1]["iramp_ua"] * 1e-6, delta=1e-13)
        self.assertAlmostEqual(bench.polynomial_value(fit, -40.0), records[0]["iramp_ua"] * 1e-6, delta=1e-13)

    def test_polynomial_needs_enough_points_and_a_positive_value(self):
        with self.assertRaises(bench.BenchError):
            bench.polynomial_about_27([0.0, 27.0], [1.0, 2.0], 2)
        with self.assertRaises(bench.BenchError):
            bench.polynomial_about_27([-40.0, 27.0, 85.0], [-1.0, -1.0, -1.0], 2)

    def test_absolute_quadratic_may_be_negative(self):
        fit = bench.line_about_27((-40.0, 27.0, 85.0), [FIXED[t] for t in (-40.0, 27.0, 85.0)])
        self.assertAlmostEqual(fit[0], -1.4e-9, delta=1e-18)
        for temp, value in FIXED.items():
            self.assertAlmostEqual(bench.absolute_value(fit, temp), value, delta=1e-18)
        with self.assertRaises(bench.BenchError):
            bench.line_about_27((-40.0, 27.0, 27.0), [1.0, 2.0, 3.0])

    def test_mirror_gain_and_offset(self):
        for gain, offset in ((1.0004, 0.7e-9), (0.998, -0.3e-9)):
            mirror = bench.fit_mirror(mirror_records(gain, offset))
            for temp in (-40.0, 27.0, 60.0, 85.0):
                self.assertAlmostEqual(bench.mirror_at(mirror, temp)[0], gain, delta=1e-9)
                self.assertAlmostEqual(bench.mirror_at(mirror, temp)[1], offset, delta=1e-15)

    def test_mirror_gain_follows_temperature(self):
        gains = {-40.0: 1.0001, 27.0: 1.0009, 85.0: 1.0031}
        records = [{"temp_c": t, "force_ua": f, "iramp_ua": gains[t] * f + 0.0003 * (t - 27) / 125}
                   for t in gains for f in (5.0, 1.0)]
        mirror = bench.fit_mirror(records)
        for temp, gain in gains.items():
            self.assertAlmostEqual(bench.mirror_at(mirror, temp)[0], gain, delta=1e-9)
            self.assertAlmostEqual(bench.mirror_at(mirror, temp)[1], 0.0003e-6 * (temp - 27) / 125, delta=1e-15)
        self.assertAlmostEqual(bench.ramp_current(mirror, 3e-6, 85.0), 1.0031 * 3e-6 + 0.0003e-6 * 58 / 125,
                               delta=1e-15)

    def test_mirror_needs_two_currents_three_temperatures_and_a_sane_gain(self):
        records = [r for r in mirror_records() if r["force_ua"] == 1.0]
        with self.assertRaises(bench.BenchError):
            bench.fit_mirror(records)
        with self.assertRaises(bench.BenchError):
            bench.fit_mirror([r for r in mirror_records() if r["temp_c"] != 85.0])
        with self.assertRaises(bench.BenchError):
            bench.fit_mirror(mirror_records(gain=-1.0))

    def test_capacitance_from_the_slope(self):
        self.assertAlmostEqual(bench.ramp_capacitance(forced_records(), MIRROR), 2.15e-12, delta=1e-18)
        # the mirror's gain scales it
        self.assertAlmostEqual(bench.ramp_capacitance(forced_records(), MIRROR_DOUBLED), 4.3e-12, delta=1e-18)

    def test_dead_time_terms_at_one_temperature(self):
        runs = [r for r in forced_records() if r["temp_c"] == 27.0]
        for order in (runs, runs[::-1], [runs[1], runs[2], runs[0]]):
            charge, fixed, delay = bench.dead_time_terms(order, 2.15e-12, MIRROR)
            self.assertAlmostEqual(charge, 33e-15, delta=1e-20)
            self.assertAlmostEqual(fixed, -1.4e-9, delta=1e-15)
            self.assertAlmostEqual(delay, 26e-9, delta=1e-14)
        doubled = [r for r in forced_records(charges={t: 2 * q for t, q in CHARGES.items()}) if r["temp_c"] == 27.0]
        self.assertAlmostEqual(bench.dead_time_terms(doubled, 2.15e-12, MIRROR)[0], 66e-15, delta=1e-20)

    def test_bad_dead_time_runs_fail(self):
        runs = [r for r in forced_records() if r["temp_c"] == 27.0]
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms(runs[:2], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([runs[0], dict(runs[0]), runs[2]], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([dict(runs[0], period_ns=100.0), runs[1], runs[2]], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([dict(runs[0], slope_v_per_us=0.0), runs[1], runs[2]], 2.15e-12, UNITY)

    def test_model_meets_every_fit_run(self):
        params = fitted()
        self.assertAlmostEqual(params["RAMP_CAPACITANCE"], 2.15e-12, delta=1e-18)
        self.assertAlmostEqual(params["DEAD_CHARGE_27"], 33e-15, delta=1e-20)
        self.assertAlmostEqual(params["DEAD_TIME_27"], -1.4e-9, delta=1e-15)
        self.assertAlmostEqual(params["DEAD_DELAY_27"], 26e-9, delta=1e-14)
        self.assertAlmostEqual(params["CURRENT_CUBIC"], -3e-8, delta=1e-12)
        for record in forced_records():
            hz = bench.model_frequency(params, record["temp_c"], record["vref_v"], iforce=record["pin_ua"] * 1e-6)
            self.assertAlmostEqual(hz * record["period_ns"] * 1e-9, 1.0, delta=1e-9)
        # In normal mode the dead time follows the bias current, the ramp current less the mirror's offset.
        ramp = 2.5e-6
        bias = (ramp - 0.7e-9) / 1.0004
        expected = ramp / (2.15e-12 * 0.6 + ramp * (33e-15 / bias - 1.4e-9 + 26e-9 * (1e-6 / bias) ** 0.5))
        self.assertAlmostEqual(bench.model_frequency(params, 27.0, 0.6) / expected, 1.0, delta=1e-9)
        # the supply law about the fit's own supply
        self.assertAlmostEqual(bench.model_frequency(params, 27.0, 0.6, vdd=1.98) / expected, 1.0009, delta=1e-9)
        self.assertEqual(params["WHITE_NOISE"], 1e-12)
        self.assertEqual(params["FLICKER_NOISE"], 2e-5)

    def test_negative_noise_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fit_model(current_records(), mirror_records(), forced_records(), 1.8, 0.0, -1e-12, 2e-5)

    def test_supply_slope(self):
        self.assertAlmostEqual(bench.supply_slope(1.98e6, 2.02e6, 2.0e6), 0.04 / (0.36 * 2.0))
        self.assertAlmostEqual(bench.supply_slope(2.02e6, 1.98e6, 2.0e6), -0.04 / (0.36 * 2.0))
        with self.assertRaises(bench.BenchError):
            bench.supply_slope(1.98e6, 2.02e6, 0.0)


class Noise(unittest.TestCase):
    def test_first_order_limits(self):
        # well under the time constant it grows as (2/3) tau / T, well over it falls as 2 T / tau
        self.assertAlmostEqual(bench.first_order_allan(1e-3, 1.0) / (2 / 3 * 1e-3), 1, delta=2e-3)
        self.assertAlmostEqual(bench.first_order_allan(1e3, 1.0) / (2e-3), 1, delta=2e-3)

    def test_flicker_time_constants_match_the_model(self):
        text = (ROOT / "model" / "thermo_model.sv").read_text()
        for name, value in (("FLICKER_STAGES", bench.FLICKER_STAGES), ("FLICKER_SHORTEST_S", bench.FLICKER_SHORTEST_S),
                            ("FLICKER_LONGEST_S", bench.FLICKER_LONGEST_S)):
            match = re.search(rf"localparam \w+ {name} = ([^;]+);", text)
            self.assertIsNotNone(match, name)
            self.assertAlmostEqual(float(match[1]), value, msg=name)
        constants = bench.flicker_time_constants()
        self.assertAlmostEqual(constants[0], 16e-6)
        self.assertAlmostEqual(constants[-1], 1.0)

    def test_levels_give_back_their_deviations(self):
        short, full = bench.SHORT_WINDOW_S, bench.WINDOW_S
        for white, flicker in ((6e-13, 5e-5), (1e-12, 1e-5)):
            sigma_short = math.sqrt(white / short + flicker**2 * bench.flicker_allan(short))
            sigma_long = math.sqrt(white / full + flicker**2 * bench.flicker_allan(full))
            found = bench.noise_levels(sigma_short, sigma_long)
            self.assertAlmostEqual(found[0] / white, 1, delta=1e-9)
            self.assertAlmostEqual(found[1] / flicker, 1, delta=1e-9)
        # twice the deviations, four times the white level
        found = bench.noise_levels(2 * sigma_short, 2 * sigma_long)
        self.assertAlmostEqual(found[0] / (4 * white), 1, delta=1e-9)

    def test_impossible_levels_fail(self):
        # a full-window deviation above the short one's white share needs negative white noise
        with self.assertRaises(bench.BenchError):
            bench.noise_levels(1e-5, 1e-4)
        with self.assertRaises(bench.BenchError):
            bench.noise_levels(0.0, 1e-5)

    def test_allan_of_alternating_frequency(self):
        freq, tau, step = 2e6, 1e-3, 1e-4
        phases = [0.0]
        for k in range(1000):
            phases.append(phases[-1] + freq * tau * (1 + (step if k % 2 else -step)))
        self.assertAlmostEqual(bench.allan_from_phase(phases, freq, tau) / (math.sqrt(2) * step), 1, delta=1e-6)
        # a nominal frequency off by two halves it
        self.assertAlmostEqual(bench.allan_from_phase(phases, 2 * freq, tau) / (step / math.sqrt(2)), 1, delta=1e-6)

    def test_allan_of_white_frequency_noise(self):
        random = np.random.default_rng(7)
        freq, tau, level = 2e6, 16e-6, 1e-12
        steps = freq * (tau + math.sqrt(level * tau) * random.standard_normal(20000))
        phases = np.concatenate([[0.0], np.cumsum(steps)])
        self.assertAlmostEqual(bench.allan_from_phase(phases, freq, tau) / math.sqrt(level / tau), 1, delta=0.03)

    def test_bad_phase_records_fail(self):
        for phases in ([0.0, 1.0], [0.0, 2.0, 1.0, 3.0], [0.0, float("nan"), 2.0]):
            with self.subTest(phases=phases), self.assertRaises(bench.BenchError):
                bench.allan_from_phase(phases, 1e6, 1e-6)


class Figures(unittest.TestCase):
    def test_chord_slope(self):
        self.assertAlmostEqual(bench.chord_slope(1.5e6, 2.0e6, 2.5e6), 1.0e6 / (125 * 2.0e6))
        with self.assertRaises(bench.BenchError):
            bench.chord_slope(2.5e6, 2.0e6, 1.5e6)

    def test_trim_of_a_straight_line_is_exact(self):
        freq = lambda t: 2e6 * (1 + 0.004 * (t - 27))  # noqa: E731
        self.assertAlmostEqual(bench.trimmed_temperature(freq(-40), freq(27), freq(85), 0.0), 27.0, places=9)
        # the curvature term at 27 C: c (67)(-58)
        self.assertAlmostEqual(bench.trimmed_temperature(freq(-40), freq(27), freq(85), 1e-4),
                               27.0 + 1e-4 * 67 * -58, places=9)
        # low and high swapped read far away
        self.assertGreater(abs(bench.trimmed_temperature(freq(85), freq(27), freq(-40), 0.0) - 27.0), 5)

    def test_relative_error_in_both_orders(self):
        self.assertAlmostEqual(bench.relative_error_pct(2.04, 2.0), 2.0)
        self.assertAlmostEqual(bench.relative_error_pct(2.0, 2.04), 100 * 0.04 / 2.04)
        with self.assertRaises(bench.BenchError):
            bench.relative_error_pct(1.0, 0.0)

    def test_worst_error_in_both_orders(self):
        pairs = [(1.001, 1.0), (0.997, 1.0)]
        self.assertAlmostEqual(bench.worst_error_pct(pairs), 0.3)
        self.assertAlmostEqual(bench.worst_error_pct(pairs[::-1]), 0.3)
        with self.assertRaises(bench.BenchError):
            bench.worst_error_pct([])

    def test_ramp_integral(self):
        steps = [(0.0, 1000.0, 2e6), (1000.0, 2000.0, 3e6), (2000.0, 3000.0, 4e6)]
        # half of the first step, the second, a quarter of the third
        self.assertAlmostEqual(bench.ramp_integral(steps, 500.0, 2250.0), 1.0 + 3.0 + 1.0)
        self.assertAlmostEqual(bench.ramp_integral(steps, 0.0, 3000.0), 9.0)

    def test_bad_ramp_steps_fail(self):
        steps = [(0.0, 1000.0, 2e6), (1000.0, 2000.0, 3e6)]
        for bad, start, end in ((steps, 500.0, 2500.0), (steps, -10.0, 1500.0), ([steps[0], (1100.0, 2000.0, 3e6)], 0.0, 1500.0),
                                ([], 0.0, 1.0), (steps, 1500.0, 500.0), ([(0.0, 1000.0, -1.0)], 0.0, 500.0)):
            with self.subTest(bad=bad, start=start, end=end), self.assertRaises(bench.BenchError):
                bench.ramp_integral(bad, start, end)

    def test_conversion_noise(self):
        freq, slope = 2e6, 0.004
        expected = freq * bench.WINDOW_S
        self.assertEqual(bench.conversion_noise_c([expected] * 10, freq, slope), 0.0)
        counts = [expected + 1, expected - 1] * 50
        self.assertAlmostEqual(bench.conversion_noise_c(counts, freq, slope), 1 / (expected * slope))
        # a factor of 2 in the slope halves it
        self.assertAlmostEqual(bench.conversion_noise_c(counts, freq, 2 * slope), 0.5 / (expected * slope))
        with self.assertRaises(bench.BenchError):
            bench.conversion_noise_c(counts, freq, -slope)

    def test_two_sample_noise(self):
        freq, slope = 2e6, 0.004
        expected = freq * bench.WINDOW_S
        # steps of 2 counts: sqrt(4 / 2) counts
        counts = [expected + 1, expected - 1] * 50
        self.assertAlmostEqual(bench.two_sample_noise_c(counts, freq, slope), math.sqrt(2) / (expected * slope))
        # a slow drift of one count per conversion reads 1 / sqrt(2) counts, however far it wanders
        drift = [expected + k for k in range(100)]
        self.assertAlmostEqual(bench.two_sample_noise_c(drift, freq, slope), math.sqrt(0.5) / (expected * slope))
        with self.assertRaises(bench.BenchError):
            bench.two_sample_noise_c(counts[:1], freq, slope)

    def test_quantization_and_its_worst_in_both_orders(self):
        window = bench.WINDOW_S
        sweep = {0: 1000 / window, 1: 1000.5 / window}
        swept = {0: [1000, 1000], 1: [1000, 1001]}
        self.assertEqual(bench.quantization_rms(sweep, swept), [0.0, 0.5])
        swapped = {0: sweep[1], 1: sweep[0]}
        self.assertEqual(max(bench.quantization_rms(swapped, {0: swept[1], 1: swept[0]})), 0.5)


class Records(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_records_in_order(self):
        path = self.write("temp_c = -4.0e+01\nfreq_mhz = 1.0\ntemp_c = 2.7e+01\nfreq_mhz = 1.5\n")
        records = bench.read_records(path, ("temp_c", "freq_mhz"), 2)
        self.assertEqual(records, [{"temp_c": -40.0, "freq_mhz": 1.0}, {"temp_c": 27.0, "freq_mhz": 1.5}])
        bench.check_temps(records, (-40.0, 27.0), path)
        with self.assertRaises(bench.BenchError):
            bench.check_temps(records, (27.0, -40.0), path)

    def test_bad_records_fail(self):
        for text in ("temp_c = -40\n", "temp_c = -40\nfreq_mhz = x\n", "freq_mhz = 1\ntemp_c = -40\n",
                     "temp_c = -40\nfreq_mhz = nan\n", "temp_c -40\nfreq_mhz = 1\n"):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.read_records(self.write(text), ("temp_c", "freq_mhz"), 1)
        with self.assertRaises(bench.BenchError):
            bench.read_records("/nonexistent/osc.txt", ("temp_c",), 1)

    def test_spice_log(self):
        bench.check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "deck")
        for line in ("Error: RHS \"v(xcore.xbias.vr)\" invalid", "meas tran ta failed!",
                     "Error: 1e+215, 2 out of range for ^", "doAnalyses: TRAN:  Timestep too small"):
            with self.subTest(line=line), self.assertRaises(bench.BenchError):
                bench.check_log(line, "deck")


class ModelOutput(unittest.TestCase):
    POINTS = [(0, 27.0, 1.8, 0.0), (1, 0.0, 1.8, 1.01e-6)]
    GOOD = ("frequency 0 27.000 1.800 0.000000e+00 2.0e6\nfrequency 1 0.000 1.800 1.010000e-06 7.5e5\n"
            "count 0 8192\ncount 1 8193\nsweep 0 27.0 2.0e6\nswept 0 0 8192\nramp noise off\n"
            "ramp_step 0.000 1000.000 2.0e6\nramp_step 1000.000 2000.000 2.1e6\nramp_window 100.000 1900.000 3\n"
            "allan_rate 2.0e6\nallan_short 0 0.5\nallan_short 1 32.5\nallan_short 2 64.5\n"
            "allan_long 0 100.0\nallan_long 1 8292.0\nallan_long 2 16484.0\nend\n")

    def test_good_output(self):
        out = bench.read_model_output(self.GOOD, self.POINTS, 2, 1, 1)
        self.assertEqual([hz for *_, hz in out["freqs"]], [2.0e6, 7.5e5])
        self.assertEqual(out["counts"], [8192, 8193])
        self.assertEqual(out["swept"], {0: [8192]})
        self.assertEqual(out["ramp_window"], (100.0, 1900.0, 3))
        self.assertAlmostEqual(bench.ramp_integral(out["ramp_steps"], *out["ramp_window"][:2]), 1.8 + 1.89)
        self.assertEqual(out["allan_short"], [0.5, 32.5, 64.5])

    def test_bad_output_fails(self):
        cuts = ("end\n", "count 1 8193\n", "swept 0 0 8192\n", "ramp noise off\n", "ramp_window 100.000 1900.000 3\n",
                "allan_rate 2.0e6\n", "allan_long 2 16484.0\n", "frequency 1 0.000 1.800 1.010000e-06 7.5e5\n")
        texts = [self.GOOD.replace(cut, "") for cut in cuts]
        texts += [self.GOOD.replace("8193", "x"), "ERROR: conversion ended with ERR\n" + self.GOOD,
                  "WARNING: VDD_V = 2.500 V\n" + self.GOOD, self.GOOD.replace("frequency 1 0.000", "frequency 1 65.000")]
        for text in texts:
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.read_model_output(text, self.POINTS, 2, 1, 1)


class Decks(unittest.TestCase):
    def test_includes_are_inlined(self):
        text = bench.expand(CASES / "outer.sp", root=ROOT)
        self.assertIn("rinner a b 1k", text)
        self.assertIn(f"{ROOT}/data.txt", text)
        self.assertNotIn(".include", text)

    def test_missing_include_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.expand(CASES / "missing_include.sp", root=ROOT)

    def test_probes_into_an_extracted_core(self):
        self.assertEqual(bench.flat_probes("v(xcore.xbias.vr) v(xcore.ramp) v(xcore.xosc.cmp)"),
                         "v(xcore.xbias_vr) v(xcore.ramp) v(xcore.xosc_cmp)")
        self.assertTrue(bench.core_is_flat(CASES / "core_flat.spice"))
        self.assertFalse(bench.core_is_flat(CASES / "core_schematic.spice"))
        with self.assertRaises(bench.BenchError):
            bench.core_is_flat(CASES / "outer.sp")

    def test_core_with_its_ramp_as_a_port(self):
        for case in ("core_flat.spice", "core_schematic.spice"):
            text = bench.ramp_core(CASES / case)
            lines = text.strip().split("\n")
            self.assertEqual(lines[0], ".subckt core_ramp VDD VSS VREF TEST_IFORCE VBP OSC ramp")
            self.assertEqual(lines[-1], ".ends core_ramp")
            self.assertIn(" ramp ", text.replace("\n", " \n "))
        self.assertEqual(len(bench.ramp_core(CASES / "core_flat.spice").strip().split("\n")), 4)

    def test_core_without_a_ramp_fails(self):
        for case in ("core_ramp_port.spice", "core_no_ramp.spice", "outer.sp"):
            with self.assertRaises(bench.BenchError):
                bench.ramp_core(CASES / case)


if __name__ == "__main__":
    unittest.main()
