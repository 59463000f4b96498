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
spec = importlib.util.spec_from_file_location("model_records", ROOT / "benches" / "model" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

TEMPS = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)


def current_records(i27=2.5e-6, linear=4e-3, quadratic=2e-6, cubic=-3e-8):
    return [{"temp_c": t, "iramp_ua": 1e6 * i27 * (1 + linear * (t - 27) + quadratic * (t - 27) ** 2 + cubic * (t - 27) ** 3)}
            for t in TEMPS]


def mirror_records(gain=1.0004, offset=0.7e-9):
    return [{"temp_c": t, "force_ua": f, "iramp_ua": 1e6 * (gain * f * 1e-6 + offset)}
            for t in (-40.0, 27.0, 85.0) for f in (1.0, 5.0)]


# Q_dead, t0, t_1uA and t_fall at -40, 27 and 85 C for the synthetic IFORCE runs
CHARGES = {-40.0: 28e-15, 27.0: 33e-15, 85.0: 37e-15}
FIXED = {-40.0: 1.0e-9, 27.0: 0.6e-9, 85.0: 0.0}
DELAYS = {-40.0: 25e-9, 27.0: 26e-9, 85.0: 25.5e-9}
FALLS = {-40.0: 0.1e-9, 27.0: 0.3e-9, 85.0: 0.7e-9}

# supply factors 1 + a dV + b dV^2 of the ramp current, the mirror's copy and the dead time
SUPPLY_LAWS = {"ramp": (2e-3, -4e-3), "mirror": (3e-4, 1e-4), "dead": (-0.1, 0.08)}


def factor(part, step, scale=1.0):
    first, second = SUPPLY_LAWS[part]
    return 1 + scale * (first * step + second * step * step)


def law(temp, bias, charges=CHARGES, fixed=FIXED, delays=DELAYS, falls=FALLS):
    return charges[temp] / bias + fixed[temp] + delays[temp] * (1e-6 / bias) ** 0.5 - falls[temp] * bias / 1e-6


def forced_records(capacitance=2.15e-12, gain=1.0004, offset=0.7e-9, charges=CHARGES, fixed=FIXED, delays=DELAYS,
                   falls=FALLS, vref=0.6, currents=(1.0, 2.0, 3.0, 4.0, 5.0), temps=(-40.0, 27.0, 85.0), supply=1.8,
                   nominal=1.8):
    """IFORCE runs that follow the model's law exactly, with the shunt's current on the pin, which grows
    with the supply. The dead time's supply factor is larger hot than cold."""
    records = []
    for temp in temps:
        step = supply - nominal
        scale = 1 + (temp - 27) / 125
        for force in currents:
            pin = force * 1e-6 * 1.01 * (1 + 0.002 * step)
            ramp = (gain * pin + offset) * factor("mirror", step)
            period = capacitance * vref / ramp + law(temp, pin, charges, fixed, delays, falls) * factor("dead", step, scale)
            records.append({"temp_c": temp, "force_ua": force, "vdd_v": supply, "pin_ua": pin * 1e6,
                            "period_ns": period * 1e9, "slope_v_per_us": ramp / capacitance * 1e-6, "vref_v": vref})
    return records


def supply_runs(nominal=1.8, current=2.2, **changes):
    """IFORCE runs at one current at the corner's supply and the others."""
    supplies = [nominal] + [supply for supply in (1.62, 1.8, 1.98) if abs(supply - nominal) > 1e-6]
    return [record for supply in supplies
            for record in forced_records(currents=(current,), supply=supply, nominal=nominal, **changes)]


def operating_points(nominal=1.8, gain=1.0004, offset=0.7e-9):
    """Ramp current and the copy of 3 uA at the three supplies and the corner's."""
    records = []
    for temp in (-40.0, 27.0, 85.0):
        base = current_records()[[-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0].index(temp)]["iramp_ua"]
        for supply in (1.62, 1.8, 1.98, nominal):
            step = supply - nominal
            records.append({"temp_c": temp, "vdd_v": supply, "iramp_ua": base * factor("ramp", step),
                            "vr_mv": 100.0, "startup_vgs_mv": 0.0,
                            "copy_ua": 1e6 * (gain * 3e-6 + offset) * factor("mirror", step)})
    return records


MIRROR = {"gain": (1.0004, 0.0, 0.0), "offset": (0.7e-9, 0.0, 0.0)}
MIRROR_DOUBLED = {"gain": (2.0008, 0.0, 0.0), "offset": (1.4e-9, 0.0, 0.0)}
UNITY = {"gain": (1.0, 0.0, 0.0), "offset": (0.0, 0.0, 0.0)}


def fitted(nominal=1.8, **changes):
    return bench.fit_model(current_records(), mirror_records(), forced_records(supply=nominal, nominal=nominal, **changes),
                           operating_points(nominal), supply_runs(nominal, **changes), nominal, 1e-12, 2e-5)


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
        values = {-40.0: -1.0e-9, 27.0: -1.4e-9, 85.0: -2.0e-9}
        fit = bench.line_about_27((-40.0, 27.0, 85.0), [values[t] for t in (-40.0, 27.0, 85.0)])
        self.assertAlmostEqual(fit[0], -1.4e-9, delta=1e-18)
        for temp, value in values.items():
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

    def test_constrained_least_squares(self):
        # unconstrained (1, -1); with the second term held at zero the first is 0.5
        matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
        values = np.array([1.0, -1.0, 0.0])
        self.assertTrue(np.allclose(np.linalg.lstsq(matrix, values, rcond=None)[0], [1.0, -1.0]))
        self.assertTrue(np.allclose(bench.nonnegative_least_squares(matrix, values), [0.5, 0.0]))
        self.assertTrue(np.allclose(bench.nonnegative_least_squares(matrix[:, ::-1], values), [0.0, 0.5]))
        # a feasible answer is the plain one
        self.assertTrue(np.allclose(bench.nonnegative_least_squares(matrix, [2.0, 1.0, 3.0]), [2.0, 1.0]))
        self.assertTrue(np.allclose(bench.nonnegative_least_squares(matrix, [-1.0, -1.0, -2.0]), [0.0, 0.0]))

    def test_dead_time_terms_at_one_temperature(self):
        runs = [r for r in forced_records() if r["temp_c"] == -40.0]
        for order in (runs, runs[::-1], [runs[1], runs[4], runs[3], runs[0], runs[2]]):
            (charge, fixed, delay, fall), residuals = bench.dead_time_terms(order, 2.15e-12, MIRROR)
            self.assertAlmostEqual(charge, 28e-15, delta=1e-20)
            self.assertAlmostEqual(fixed, 1.0e-9, delta=1e-15)
            self.assertAlmostEqual(delay, 25e-9, delta=1e-14)
            self.assertAlmostEqual(fall, 0.1e-9, delta=1e-15)
            self.assertLess(max(abs(value) for value in residuals), 1e-10)
        doubled = [r for r in forced_records(charges={t: 2 * q for t, q in CHARGES.items()}) if r["temp_c"] == -40.0]
        self.assertAlmostEqual(bench.dead_time_terms(doubled, 2.15e-12, MIRROR)[0][0], 56e-15, delta=1e-20)
        # the last term shortens the dead time: twice as much shortening, twice the term
        steeper = [r for r in forced_records(falls={-40.0: 0.2e-9}, temps=(-40.0,))]
        self.assertAlmostEqual(bench.dead_time_terms(steeper, 2.15e-12, MIRROR)[0][3], 0.2e-9, delta=1e-15)

    def test_dead_time_law(self):
        # 24 fC / 4 uA + 1 ns + 20 ns sqrt(1/4) - 0.5 ns 4 = 6 + 1 + 10 - 2 ns
        self.assertAlmostEqual(bench.dead_time_law((24e-15, 1e-9, 20e-9, 0.5e-9), 4e-6), 15e-9, delta=1e-18)
        # far above the fit's currents it stops at zero
        self.assertEqual(bench.dead_time_law((24e-15, 0.0, 0.0, 1e-9), 1e-3), 0.0)

    def test_terms_that_vanish(self):
        # no square-root term, no shortening, then a dead time that scales as 1/I alone
        for fixed, delay, fall in ((0.8e-9, 0.0, 0.2e-9), (0.8e-9, 20e-9, 0.0), (0.0, 0.0, 0.0), (0.0, 20e-9, 0.0)):
            runs = forced_records(fixed={27.0: fixed}, delays={27.0: delay}, falls={27.0: fall}, temps=(27.0,))
            (charge, found_fixed, found_delay, found_fall), residuals = bench.dead_time_terms(runs, 2.15e-12, MIRROR)
            self.assertAlmostEqual(charge, 33e-15, delta=1e-19)
            self.assertAlmostEqual(found_fixed, fixed, delta=1e-14)
            self.assertAlmostEqual(found_delay, delay, delta=1e-14)
            self.assertAlmostEqual(found_fall, fall, delta=1e-15)
            self.assertLess(max(abs(value) for value in residuals), 1e-9)

    def test_negative_t0_is_held_at_zero_and_leaves_a_residual(self):
        runs = forced_records(fixed={27.0: -1.5e-9}, falls={27.0: 0.0}, temps=(27.0,))
        (charge, fixed, delay, fall), residuals = bench.dead_time_terms(runs, 2.15e-12, MIRROR)
        self.assertEqual(fixed, 0.0)
        self.assertGreater(charge, 0.0)
        self.assertGreater(delay, 0.0)
        worst = max(abs(value) for value in residuals)
        self.assertGreater(worst, 1e-6)
        self.assertLess(worst, 1e-3)

    def test_dead_time_that_grows_with_the_current_leaves_a_residual(self):
        # t_fall may not go below zero either
        runs = forced_records(falls={27.0: -0.3e-9}, temps=(27.0,))
        terms, residuals = bench.dead_time_terms(runs, 2.15e-12, MIRROR)
        self.assertEqual(terms[3], 0.0)
        self.assertTrue(all(term >= 0 for term in terms))
        self.assertGreater(max(abs(value) for value in residuals), 1e-6)

    def test_residual_scales_with_the_error(self):
        # one period 0.002 % long, then twice that; every term stays above zero
        runs = forced_records(temps=(-40.0,))
        worst = []
        for scale in (1, 2):
            bent = [dict(r, period_ns=r["period_ns"] * (1 + scale * 2e-5 * (r["force_ua"] == 2.0))) for r in runs]
            terms, residuals = bench.dead_time_terms(bent, 2.15e-12, MIRROR)
            self.assertTrue(all(term > 0 for term in terms))
            worst.append(max(abs(value) for value in residuals))
        self.assertGreater(worst[0], 1e-6)
        self.assertLess(worst[0], 2e-5)
        self.assertAlmostEqual(worst[1] / worst[0], 2.0, delta=1e-4)

    def test_bad_dead_time_runs_fail(self):
        runs = [r for r in forced_records() if r["temp_c"] == 27.0]
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms(runs[:4], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([runs[0], dict(runs[0]), runs[2], runs[3], runs[4]], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([dict(runs[0], period_ns=100.0)] + runs[1:], 2.15e-12, UNITY)
        with self.assertRaises(bench.BenchError):
            bench.dead_time_terms([dict(runs[0], slope_v_per_us=0.0)] + runs[1:], 2.15e-12, UNITY)

    def test_bias_currents(self):
        # (2.5 uA - 0.7 nA) / 1.0004 at 27 C, to four places in uA
        biases = bench.bias_currents(current_records(), MIRROR)
        self.assertEqual(biases[27.0], 2.4983)
        self.assertEqual(biases[-40.0], round((2.5e-6 * (1 - 67 * 4e-3 + 67**2 * 2e-6 + 67**3 * 3e-8) - 0.7e-9)
                                              / 1.0004 * 1e6, 4))
        self.assertEqual(bench.bias_currents(current_records(), MIRROR_DOUBLED)[27.0], round((2.5 - 0.0014) / 2.0008, 4))
        for bad in (current_records()[:3], current_records() + current_records()[3:4], current_records(i27=-2.5e-6)):
            with self.subTest(records=len(bad)), self.assertRaises(bench.BenchError):
                bench.bias_currents(bad, MIRROR)

    def test_supply_coefficients(self):
        for steps in ((-0.18, 0.18), (0.18, 0.36), (-0.36, -0.18), (-0.18, 0.18, 0.3)):
            deviations = {step: 2e-3 * step - 4e-3 * step * step for step in steps}
            first, second = bench.supply_coefficients(deviations)
            self.assertAlmostEqual(first, 2e-3, delta=1e-12)
            self.assertAlmostEqual(second, -4e-3, delta=1e-12)
        self.assertAlmostEqual(bench.supply_factor(((2e-3, 1e-5, 0.0), (-4e-3, 0.0, 0.0)), 37.0, -0.18),
                               1 - 0.18 * (2e-3 + 1e-4) - 0.0324 * 4e-3, delta=1e-15)
        for bad in ({0.18: 1e-3}, {0.0: 0.0, 0.18: 1e-3}, {}):
            with self.subTest(bad=bad), self.assertRaises(bench.BenchError):
                bench.supply_coefficients(bad)

    def test_model_meets_every_fit_run(self):
        params, fit = fitted()
        self.assertAlmostEqual(params["RAMP_CAPACITANCE"], 2.15e-12, delta=1e-18)
        self.assertAlmostEqual(params["DEAD_CHARGE_27"], 33e-15, delta=1e-20)
        self.assertAlmostEqual(params["DEAD_TIME_27"], 0.6e-9, delta=1e-15)
        self.assertAlmostEqual(params["DEAD_DELAY_27"], 26e-9, delta=1e-14)
        self.assertAlmostEqual(params["DEAD_FALL_27"], 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(fit["terms"][85.0][1], 0.0, delta=1e-15)
        self.assertAlmostEqual(fit["terms"][85.0][3], 0.7e-9, delta=1e-15)
        self.assertAlmostEqual(params["CURRENT_CUBIC"], -3e-8, delta=1e-12)
        for record in forced_records() + supply_runs():
            hz = bench.model_frequency(params, record["temp_c"], record["vref_v"], iforce=record["pin_ua"] * 1e-6,
                                       vdd=record["vdd_v"])
            self.assertAlmostEqual(hz * record["period_ns"] * 1e-9, 1.0, delta=1e-9)
        # In normal mode the dead time follows the bias current, the ramp current less the mirror's offset.
        ramp = 2.5e-6
        bias = (ramp - 0.7e-9) / 1.0004
        expected = ramp / (2.15e-12 * 0.6 + ramp * law(27.0, bias))
        self.assertAlmostEqual(bench.model_frequency(params, 27.0, 0.6) / expected, 1.0, delta=1e-9)
        # ... and at 1.62 V every part moves by its own factor
        ramp_low = ramp * factor("ramp", -0.18)
        bias_low = (ramp_low / factor("mirror", -0.18) - 0.7e-9) / 1.0004
        low = ramp_low / (2.15e-12 * 0.6 + ramp_low * law(27.0, bias_low) * factor("dead", -0.18))
        self.assertAlmostEqual(bench.model_frequency(params, 27.0, 0.6, vdd=1.62) / low, 1.0, delta=1e-9)
        self.assertEqual(bench.model_frequency(params, 27.0, 0.6, vdd=1.5), 0.0)
        self.assertEqual(params["WHITE_NOISE"], 1e-12)
        self.assertEqual(params["FLICKER_NOISE"], 2e-5)

    def test_supply_laws_follow_temperature(self):
        # the synthetic dead time moves with the supply 1.54 times as much at 85 C as at 27 C
        params, _ = fitted()
        for temp, scale in ((-40.0, 1 - 67 / 125), (27.0, 1.0), (85.0, 1 + 58 / 125)):
            laws = {part: bench.supply_factor((bench.about_27_set(params, f"{part.upper()}_PER_VOLT"),
                                               bench.about_27_set(params, f"{part.upper()}_PER_VOLT2")), temp, 0.18)
                    for part in SUPPLY_LAWS}
            self.assertAlmostEqual(laws["dead"], factor("dead", 0.18, scale), delta=1e-12)
            self.assertAlmostEqual(laws["ramp"], factor("ramp", 0.18), delta=1e-12)
            self.assertAlmostEqual(laws["mirror"], factor("mirror", 0.18), delta=1e-12)

    def test_fit_at_the_low_end_of_the_supply(self):
        params, _ = fitted(nominal=1.62)
        self.assertEqual(params["SUPPLY_NOMINAL"], 1.62)
        for record in supply_runs(1.62):
            hz = bench.model_frequency(params, record["temp_c"], record["vref_v"], iforce=record["pin_ua"] * 1e-6,
                                       vdd=record["vdd_v"])
            self.assertAlmostEqual(hz * record["period_ns"] * 1e-9, 1.0, delta=1e-9)

    def test_missing_supply_runs_fail(self):
        runs = supply_runs()
        mixed = [r for r in runs if r["vdd_v"] != 1.98] + supply_runs(current=3.0)[-1:]
        for bad in ([r for r in runs if r["temp_c"] != 85.0], [r for r in runs if r["vdd_v"] != 1.8],
                    [r for r in runs if r["vdd_v"] != 1.62], runs + runs[:1], mixed):
            with self.subTest(runs=[(r["temp_c"], r["vdd_v"], r["force_ua"]) for r in bad]):
                with self.assertRaises(bench.BenchError):
                    bench.fit_model(current_records(), mirror_records(), forced_records(), operating_points(), bad,
                                    1.8, 1e-12, 2e-5)
        with self.assertRaises(bench.BenchError):
            bench.fit_model(current_records(), mirror_records(), forced_records(),
                            [r for r in operating_points() if r["vdd_v"] != 1.98], supply_runs(), 1.8, 1e-12, 2e-5)

    def test_parameters_match_the_model_and_the_records(self):
        text = (ROOT / "model" / "thermo_model.sv").read_text()
        declared = re.findall(r"parameter real (\w+) = `THERMO_TT_", text)
        params, _ = fitted()
        self.assertEqual(declared, list(records.MODEL_PARAMETERS))
        self.assertEqual(list(params), list(records.MODEL_PARAMETERS))

    def test_run_lengths(self):
        params, _ = fitted()
        lengths = bench.run_lengths(params, 0.6, 1.8)
        for temp, length in zip((-40.0, 27.0, 85.0), lengths):
            slowest = min(bench.model_frequency(params, temp, 0.6, vdd=vdd) for vdd in (1.62, 1.8, 1.98))
            self.assertAlmostEqual(length * slowest, 7.5, delta=1e-9)
        # cold is slowest
        self.assertGreater(lengths[0], lengths[2])

    def test_negative_noise_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.fit_model(current_records(), mirror_records(), forced_records(), operating_points(), supply_runs(),
                            1.8, -1e-12, 2e-5)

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


# a parameter set of round values with supply laws that move 1.7 V well away from 1.8 V
SUPPLY_PARAMS = {name: 0.0 for name in records.MODEL_PARAMETERS}
SUPPLY_PARAMS.update({
    "CURRENT_27": 2.5e-6, "CURRENT_LINEAR": 4e-3, "MIRROR_GAIN": 1.0, "MIRROR_OFFSET": 0.3e-9,
    "RAMP_CAPACITANCE": 2.15e-12, "DEAD_CHARGE_27": 24e-15, "DEAD_TIME_27": 1e-9, "DEAD_DELAY_27": 15e-9,
    "DEAD_FALL_27": 2e-9, "SUPPLY_NOMINAL": 1.8, "RAMP_PER_VOLT_27": 2e-3, "RAMP_PER_VOLT2_27": -4e-3, "MIRROR_PER_VOLT_27": 3e-4,
    "DEAD_PER_VOLT_27": -0.1, "DEAD_PER_VOLT2_27": 0.1,
})


def model_with(old, new):
    """Text of the model with one line changed, for the planted faults below."""
    text = (ROOT / "model" / "thermo_model.sv").read_text()
    if text.count(old) != 1:
        raise AssertionError(f"the model holds {old!r} {text.count(old)} times")
    return text.replace(old, new)


class SupplyCases(unittest.TestCase):
    """tb_supply.sv on the model in Icarus, clean and with planted faults."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="supply-")
        cls.figures = bench.run_supply_cases(cls.folder.name, SUPPLY_PARAMS)
        cls.output = (Path(cls.folder.name) / "supply_cases" / "tb_supply.log").read_text()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_fault(self, old, new):
        folder = tempfile.TemporaryDirectory(prefix="supply-fault-")
        self.addCleanup(folder.cleanup)
        model = Path(folder.name) / "thermo_model.sv"
        model.write_text(model_with(old, new))
        return bench.run_supply_cases(folder.name, SUPPLY_PARAMS, model=model)

    def cases(self):
        found = {}
        for line in self.output.split("\n"):
            words = line.split()
            if words[:1] == ["case"]:
                found[words[1]] = dict(zip(words[2::2], words[3::2]))
        return found

    def test_clean_model(self):
        self.assertEqual(self.figures, {"failures": 0, "low_edges": 0, "missed_err": 0, "errors": 5,
                                        "power_up_errors": 0})
        self.assertIn("end failures 0", self.output)
        self.assertNotIn("FAIL", self.output)

    def test_stopped_cases_end_with_err_and_no_edges(self):
        cases = self.cases()
        for name in ("unconnected", "low", "zero", "zero_after_reset"):
            with self.subTest(case=name):
                self.assertEqual((cases[name]["edges"], cases[name]["count"], cases[name]["err"]), ("0", "0", "1"))
        self.assertEqual((cases["drop"]["count"], cases["drop"]["err"]), ("0", "1"))
        self.assertEqual(cases["power_up"]["edges_below"], "0")

    def test_running_cases_count(self):
        # about 1.87 MHz: 30 counts in a short window and 19 edges in 10 us
        for name in ("in_range", "restored", "high", "in_range_low"):
            with self.subTest(case=name):
                case = self.cases()[name]
                self.assertEqual(case["err"], "0")
                self.assertTrue(28 <= int(case["count"]) <= 33, case)
                self.assertTrue(17 <= int(case["edges"]) <= 21, case)

    def test_one_plain_error_for_each_excursion(self):
        errors = [line for line in self.output.split("\n") if line.startswith("ERROR")]
        expected = [
            "tb_supply.unconnected: VDD_V is 0.000 V, below 1.62 V or unconnected; the oscillator is stopped",
            "tb_supply.sensor: VDD_V is 1.500 V, below 1.62 V or unconnected; the oscillator is stopped",
            "tb_supply.sensor: VDD_V is 0.000 V, below 1.62 V or unconnected; the oscillator is stopped",
            "tb_supply.sensor: VDD_V is 2.100 V, above 1.98 V; the supply law is extrapolated",
            "tb_supply.sensor: VDD_V is 1.500 V, below 1.62 V or unconnected; the oscillator is stopped",
        ]
        self.assertEqual(len(errors), len(expected), errors)
        for line, message in zip(errors, expected):
            self.assertTrue(line.endswith(message), line)

    def test_model_law_matches_the_bench(self):
        # the Icarus model and the bench's copy of its law, at the nominal supply, off it and beyond it
        rates = {}
        for vdd in ("1.8", "1.7", "2.1"):
            with self.subTest(vdd=vdd):
                match = re.search(rf"^rate {re.escape(vdd)} (\S+)$", self.output, re.MULTILINE)
                self.assertIsNotNone(match)
                rates[vdd] = float(match[1])
                expected = bench.model_frequency(SUPPLY_PARAMS, 27.0, 0.6, vdd=float(vdd))
                self.assertAlmostEqual(rates[vdd] / expected, 1.0, delta=1e-9)
        self.assertGreater(abs(rates["1.7"] / rates["1.8"] - 1), 1e-4)
        # the shortening term counts: 2 ns at 1 uA is about 5 ns at the bias current of 2.5 uA
        without = dict(SUPPLY_PARAMS, DEAD_FALL_27=0.0)
        self.assertGreater(rates["1.8"] / bench.model_frequency(without, 27.0, 0.6, vdd=1.8) - 1, 5e-3)

    def test_oscillator_that_runs_below_the_minimum_is_caught(self):
        figures = self.run_fault("if (!(VDD_V >= SUPPLY_LOW)) return 0.0;", "")
        self.assertGreater(figures["failures"], 0)
        self.assertGreater(figures["low_edges"], 0)
        self.assertGreater(figures["missed_err"], 0)

    def test_error_under_reset_is_caught(self):
        figures = self.run_fault("else if (RST_N === 1'b1 && side != supply_side) begin",
                                 "else if (side != supply_side) begin")
        self.assertGreater(figures["failures"], 0)
        self.assertGreater(figures["power_up_errors"], 0)

    def test_missing_error_is_caught(self):
        figures = self.run_fault("      supply_errors++;\n", "      supply_errors++;\n      supply_side = 0;\n")
        self.assertGreater(figures["failures"], 0)


class SupplyOutput(unittest.TestCase):
    GOOD = ("case power_up errors 0 edges_below 0\n"
            "ERROR: thermo_model.sv:267: tb_supply.unconnected: VDD_V is 0.000 V, below 1.62 V or unconnected\n"
            "       Time: 19018000  Scope: tb_supply.unconnected.check_supply\n"
            "case in_range rate 1.865363e+06 edges 18 count 30 err 0 errors 0\n"
            "case unconnected rate 0.000000e+00 edges 0 count 0 err 1 errors 1\n"
            "ERROR: x: tb_supply.sensor: VDD_V is 1.500 V, below 1.62 V or unconnected\n"
            "case low rate 0.000000e+00 edges 0 count 0 err 1 errors 1\n"
            "case restored rate 1.865363e+06 edges 19 count 30 err 0 errors 1\n"
            "ERROR: x: tb_supply.sensor: VDD_V is 0.000 V, below 1.62 V or unconnected\n"
            "case zero rate 0.000000e+00 edges 0 count 0 err 1 errors 2\n"
            "case zero_after_reset rate 0.000000e+00 edges 0 count 0 err 1 errors 2\n"
            "ERROR: x: tb_supply.sensor: VDD_V is 2.100 V, above 1.98 V; the supply law is extrapolated\n"
            "case high rate 1.867271e+06 edges 18 count 30 err 0 errors 3\n"
            "case in_range_low rate 1.864154e+06 edges 18 count 29 err 0 errors 3\n"
            "ERROR: x: tb_supply.sensor: VDD_V is 1.500 V, below 1.62 V or unconnected\n"
            "case drop count 0 err 1 errors 4\n"
            "end failures 0\n")

    def test_good_output(self):
        self.assertEqual(bench.read_supply_output(self.GOOD),
                         {"failures": 0, "low_edges": 0, "missed_err": 0, "errors": 5, "power_up_errors": 0})

    def test_stopped_case_that_runs_counts(self):
        text = self.GOOD.replace("case low rate 0.000000e+00 edges 0 count 0 err 1",
                                 "case low rate 1.8e+06 edges 18 count 29 err 0")
        figures = bench.read_supply_output(text.replace("end failures 0", "end failures 2"))
        self.assertEqual((figures["failures"], figures["low_edges"], figures["missed_err"]), (2, 18, 1))
        text = self.GOOD.replace("case power_up errors 0 edges_below 0", "case power_up errors 1 edges_below 3")
        figures = bench.read_supply_output(text)
        self.assertEqual((figures["low_edges"], figures["power_up_errors"]), (3, 1))

    def test_wrong_or_missing_errors_count_as_failures(self):
        lines = self.GOOD.split("\n")
        errors = [index for index, line in enumerate(lines) if line.startswith("ERROR")]
        dropped = "\n".join(line for index, line in enumerate(lines) if index != errors[1])
        # the two messages after the gap move one place, and one is missing
        self.assertEqual(bench.read_supply_output(dropped)["failures"], 3)
        swapped = list(lines)
        swapped[errors[2]], swapped[errors[3]] = lines[errors[3]], lines[errors[2]]
        self.assertEqual(bench.read_supply_output("\n".join(swapped))["failures"], 2)
        extra = self.GOOD + lines[errors[0]] + "\n"
        self.assertEqual(bench.read_supply_output(extra)["failures"], 1)

    def test_incomplete_or_garbled_output_fails(self):
        texts = [self.GOOD.replace("end failures 0\n", ""), self.GOOD.replace("case high", "case hot"),
                 self.GOOD.replace("case drop count 0 err 1 errors 4\n", ""),
                 self.GOOD.replace("edges 19", "edges x"), self.GOOD.replace("edges_below 0", "edges_below"),
                 self.GOOD.replace("VDD_V is 2.100 V, above", "VDD_V 2.100 above"),
                 "WARNING: something\n" + self.GOOD, self.GOOD.replace("end failures 0", "end failures none"),
                 self.GOOD.replace("case zero rate", "case low rate"), ""]
        for text in texts:
            with self.subTest(text=text[:60]), self.assertRaises(bench.BenchError):
                bench.read_supply_output(text)


class Runs(unittest.TestCase):
    def test_forced_runs_in_the_decks_order(self):
        biases = {-40.0: 1.8705, 27.0: 2.5, 85.0: 3.1}
        runs, counts = bench.expected_forced(1.8, biases)
        self.assertEqual(counts, (15, 8, 9))
        self.assertEqual(len(runs), sum(counts))
        self.assertEqual(runs[:5], [(-40.0, force, 1.8) for force in (1.0, 2.0, 3.0, 4.0, 5.0)])
        self.assertEqual(runs[15:19], [(0.0, 1.0, 1.8), (0.0, 5.0, 1.8), (0.0, 1.5, 1.8), (0.0, 2.5, 1.8)])
        self.assertEqual(runs[-9:], [(t, biases[t], v) for t in (-40.0, 27.0, 85.0) for v in (1.8, 1.62, 1.98)])
        self.assertEqual(bench.expected_forced(1.62, biases)[0][-3:], [(85.0, 3.1, v) for v in (1.62, 1.8, 1.98)])

    def test_normal_runs_in_the_decks_order(self):
        self.assertEqual(bench.expected_osc(1.8), [(-40.0, 1.8), (27.0, 1.8), (85.0, 1.8)]
                         + [(t, v) for v in (1.62, 1.98) for t in (-40.0, 27.0, 85.0)])
        self.assertEqual(bench.expected_osc(1.98), [(-40.0, 1.98), (27.0, 1.98), (85.0, 1.98)]
                         + [(t, 1.62) for t in (-40.0, 27.0, 85.0)])

    def test_runs_out_of_order_fail(self):
        records = [{"temp_c": t, "vdd_v": v} for t, v in bench.expected_osc(1.8)]
        bench.check_runs_match(records, bench.expected_osc(1.8), ("temp_c", "vdd_v"), "osc.txt")
        with self.assertRaises(bench.BenchError):
            bench.check_runs_match(records[::-1], bench.expected_osc(1.8), ("temp_c", "vdd_v"), "osc.txt")
        with self.assertRaises(bench.BenchError):
            bench.check_runs_match(records[:-1], bench.expected_osc(1.8), ("temp_c", "vdd_v"), "osc.txt")

    def test_decks_hold_the_benchs_lists(self):
        deck = (ROOT / "benches" / "model" / "deadtime.sp").read_text()
        lists = {name: [float(value.strip("()")) for value in values.split()]
                 for name, values in re.findall(r"^compose (\w+) values (.*)$", deck, re.MULTILINE)}
        self.assertEqual(tuple(lists["fit_temps"]), bench.FIT_TEMPS)
        self.assertEqual(tuple(lists["fit_forces"]), bench.FIT_UA)
        self.assertEqual(tuple(lists["check_temps"]), bench.CHECK_TEMPS)
        self.assertEqual(tuple(lists["check_forces"]), bench.CHECK_UA + bench.OFF_GRID_UA)
        self.assertEqual(tuple(lists["supplies"]), bench.SUPPLIES_V)
        for label in bench.BIAS_PARAMS.values():
            self.assertEqual(deck.count(f"={{{label}}}"), 1, label)
        # The run lengths scale from the period at 5 uA, which bounds the longer ones only below it.
        self.assertEqual(max(bench.FIT_UA + bench.CHECK_UA + bench.OFF_GRID_UA), 5.0)

    def test_labels(self):
        self.assertEqual(bench.current_label(1.5), "1p5")
        self.assertEqual(bench.current_label(4.0), "4")
        self.assertEqual([bench.temperature_label(t) for t in (-40.0, 27.0, 85.0)], ["cold", "27", "hot"])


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
