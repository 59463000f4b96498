"""Known-answer and failure tests of the model bench's measurements, benches/model/run.py."""

import importlib.util
import os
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


def current_records(i27=2.5e-6, linear=4e-3, quadratic=2e-6):
    return [{"temp_c": t, "iramp_ua": 1e6 * i27 * (1 + linear * (t - 27) + quadratic * (t - 27) ** 2)}
            for t in TEMPS]


def dead_records(force_ua=2.0, ramp_ns=(620.0, 500.0, 420.0), dead_ns=(36.0, 30.0, 26.0)):
    return [{"temp_c": t, "force_ua": force_ua, "period_ns": r + d, "ramp_ns": r, "vref_v": 0.6}
            for t, r, d in zip((-40.0, 27.0, 85.0), ramp_ns, dead_ns)]


class Fits(unittest.TestCase):
    def test_quadratic_recovers_its_coefficients(self):
        records = current_records()
        fit = bench.quadratic_about_27([r["temp_c"] for r in records], [r["iramp_ua"] * 1e-6 for r in records])
        self.assertAlmostEqual(fit[0], 2.5e-6, delta=1e-12)
        self.assertAlmostEqual(fit[1], 4e-3, delta=1e-9)
        self.assertAlmostEqual(fit[2], 2e-6, delta=1e-11)
        self.assertAlmostEqual(bench.quadratic_value(fit, 85.0), records[-1]["iramp_ua"] * 1e-6, delta=1e-13)

    def test_quadratic_needs_three_points_and_a_positive_value(self):
        with self.assertRaises(bench.BenchError):
            bench.quadratic_about_27([0.0, 27.0], [1.0, 2.0])
        with self.assertRaises(bench.BenchError):
            bench.quadratic_about_27([-40.0, 27.0, 85.0], [-1.0, -1.0, -1.0])

    def test_charges_from_the_dead_time_runs(self):
        params, vref = bench.fit_model(current_records(), dead_records(), 5e-5)
        self.assertAlmostEqual(vref, 0.6)
        # 2 uA on the mean ramp time, and at 27 C the rest of 530 ns
        ramp_charge = 2e-6 * np.mean([620e-9, 500e-9, 420e-9])
        self.assertAlmostEqual(params["RAMP_CAPACITANCE"], ramp_charge / 0.6, delta=1e-18)
        self.assertAlmostEqual(params["DEAD_CHARGE_27"], 2e-6 * 530e-9 - ramp_charge, delta=1e-19)
        # the model's charge per period meets each run's
        for record in dead_records():
            dead = bench.quadratic_value((params["DEAD_CHARGE_27"], params["DEAD_LINEAR"], params["DEAD_QUADRATIC"]),
                                         record["temp_c"])
            self.assertAlmostEqual(ramp_charge + dead, 2e-6 * record["period_ns"] * 1e-9, delta=1e-19)
        self.assertEqual(params["ALLAN_DEVIATION"], 5e-5)
        # the dead charge falls with temperature in these records, so its slope is negative
        self.assertLess(params["DEAD_LINEAR"], 0)

    def test_a_period_shorter_than_its_ramp_fails(self):
        records = dead_records()
        records[1]["period_ns"] = records[1]["ramp_ns"] - 1
        with self.assertRaises(bench.BenchError):
            bench.fit_model(current_records(), records, 5e-5)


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
    GOOD = "frequency 27.000 2.0e6\ncount 0 8192\ncount 1 8193\nsweep 0 27.0 2.0e6\nswept 0 0 8192\nend\n"

    def test_good_output(self):
        freqs, counts, sweep, swept = bench.read_model_output(self.GOOD, 2, 1, 1)
        self.assertEqual(freqs, {27.0: 2.0e6})
        self.assertEqual(counts, [8192, 8193])
        self.assertEqual(swept, {0: [8192]})

    def test_bad_output_fails(self):
        for text in (self.GOOD.replace("end\n", ""), self.GOOD.replace("count 1 8193\n", ""),
                     self.GOOD.replace("swept 0 0 8192\n", ""), self.GOOD.replace("8193", "x"),
                     "ERROR: conversion ended with ERR\n" + self.GOOD):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.read_model_output(text, 2, 1, 1)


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


if __name__ == "__main__":
    unittest.main()
