"""Known-answer and failure tests of benches/measure.py."""

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

# OpenBLAS starts a thread per core on import and spins them, which costs
# more than our whole measure. Benches run side by side, so keep it to one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure.py")
TEMPERATURES = (-40, -20, 0, 27, 45, 65, 85)


def load_measure():
    spec = importlib.util.spec_from_file_location("measure", MEASURE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_measure(*args):
    result = subprocess.run([sys.executable, MEASURE, *args], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def assertFails(self, args, reason):
        code, figures, stderr = run_measure(*args)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(reason, stderr)


# start-up records

def oscillator_edges(start, end, period, excess, tau):
    """Edges whose period decays from period (1 + excess) to period."""
    edges = []
    edge = start
    while edge < end - 2 * period:
        edges.append(edge)
        edge += period * (1 + excess * math.exp(-(edge - start) / tau))
    return np.array(edges)


def startup_record(path, vdd=1.8, ramp=1e-6, end=80e-6, bias_final=0.15, bias_start=1e-6,
                   bias_tau=2e-6, overshoot=False, osc_start=1.2e-6, period=250e-9,
                   excess=0.6, period_tau=1e-6, stall_after=None, ripple=3e-3,
                   alternate=0.3e-3, alternate_from=40e-6, step=(0.0, None), columns=None,
                   edges=None):
    if edges is None:
        edges = oscillator_edges(osc_start, end, period, excess, period_tau)
    if stall_after is not None:
        edges = edges[:stall_after]

    # pulses 6 ns wide at VDD/2 with 1 ns edges centred on each edge time
    corners = np.stack([edges - 0.5e-9, edges + 0.5e-9, edges + 5.5e-9, edges + 6.5e-9], axis=1)
    levels = np.tile([0.0, vdd, vdd, 0.0], (edges.size, 1))
    time = np.unique(np.concatenate([np.arange(0, end, 10e-9), [ramp, end], corners.ravel()]))
    time = time[time <= end]
    osc = np.interp(time, corners.ravel(), levels.ravel(), left=0.0, right=0.0)

    supply = vdd * np.clip(time / ramp, 0, 1)

    since = np.maximum(time - bias_start, 0)
    decay = np.exp(-since / bias_tau)
    vres = bias_final * (1 + decay) if overshoot else bias_final * (1 - decay)
    vres = np.where(time > bias_start, vres, 0.0)
    if step[1] is not None:
        vres = vres + np.where(time >= step[1], step[0], 0.0)

    # ripple locked to each period, with zero mean over it
    index = np.searchsorted(edges, time, side="right") - 1
    inside = (index >= 0) & (index < edges.size - 1)
    k = np.clip(index, 0, edges.size - 2)
    phase = (time - edges[k]) / (edges[k + 1] - edges[k])
    vres = vres + np.where(inside, ripple * np.sin(2 * np.pi * phase), 0.0)
    sign = np.where(k % 2 == 0, 1.0, -1.0)
    vres = vres + np.where(inside & (edges[k] >= alternate_from), alternate * sign, 0.0)

    table = {"time": time, "v(vsup)": supply, "vres": vres, "v(osc)": osc}
    names = columns or list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%16.9e")
    return edges


def settle_threshold(bias_start, bias_tau, period, band=0.01):
    """Earliest period start whose mean of the exponential lies within the band."""
    factor = bias_tau / period * (1 - math.exp(-period / bias_tau))
    return bias_start + bias_tau * math.log(factor / band)


def first_edge_threshold(osc_start, excess, period_tau, band=0.05):
    return osc_start + period_tau * math.log(excess / band)


class StartupKnownAnswers(Scratch):
    def test_fast_ramp(self):
        record = self.path("fast.dat")
        edges = startup_record(record)
        code, figures, stderr = run_measure("startup", record, "--vdd", "1.8")
        self.assertEqual(code, 0, stderr)

        cross = 1e-6 * 1.619 / 1.8
        settle = settle_threshold(1e-6, 2e-6, 250e-9)
        self.assertGreaterEqual(figures["bias_settle_us"], (settle - cross) * 1e6 - 0.01)
        self.assertLessEqual(figures["bias_settle_us"], (settle + 250e-9 - cross) * 1e6 + 0.01)
        self.assertEqual(figures["bias_settle_us"], figures["bias_settle_signed_us"])

        first = first_edge_threshold(1.2e-6, 0.6, 1e-6)
        expected = edges[edges >= first][0]
        self.assertLess(expected - first, 1.05 * 250e-9)
        self.assertAlmostEqual(figures["first_edge_us"], (expected - cross) * 1e6, delta=1e-3)
        self.assertEqual(figures["first_edge_us"], figures["first_edge_signed_us"])

        self.assertAlmostEqual(figures["final_period_ns"], 250, delta=0.1)
        self.assertAlmostEqual(figures["vres_final_mv"], 150, delta=0.3)
        self.assertAlmostEqual(figures["vres_ripple_pct"], 100 * 0.6 / 150, delta=0.02)

    def test_overshoot_settles_at_the_same_time(self):
        below, above = self.path("below.dat"), self.path("above.dat")
        startup_record(below)
        startup_record(above, overshoot=True)
        _, from_below, _ = run_measure("startup", below, "--vdd", "1.8")
        code, from_above, stderr = run_measure("startup", above, "--vdd", "1.8")
        self.assertEqual(code, 0, stderr)
        self.assertAlmostEqual(from_above["bias_settle_us"], from_below["bias_settle_us"], delta=0.26)
        self.assertAlmostEqual(from_above["vres_final_mv"], 150, delta=0.3)

    def test_ripple_in_either_phase(self):
        even, odd = self.path("even.dat"), self.path("odd.dat")
        startup_record(even, alternate=0.6e-3)
        startup_record(odd, alternate=-0.6e-3)
        _, first, _ = run_measure("startup", even, "--vdd", "1.8")
        _, second, _ = run_measure("startup", odd, "--vdd", "1.8")
        self.assertAlmostEqual(first["vres_ripple_pct"], 100 * 1.2 / 150, delta=0.03)
        self.assertAlmostEqual(second["vres_ripple_pct"], first["vres_ripple_pct"], delta=0.01)

    def test_slow_ramp_is_already_running(self):
        record = self.path("slow.dat")
        edges = startup_record(record, vdd=1.62, ramp=100e-6, end=180e-6)
        code, figures, stderr = run_measure("startup", record, "--vdd", "1.62")
        self.assertEqual(code, 0, stderr)

        cross = 100e-6 * 1.619 / 1.62
        settle = settle_threshold(1e-6, 2e-6, 250e-9)
        first = first_edge_threshold(1.2e-6, 0.6, 1e-6)
        self.assertEqual(figures["bias_settle_us"], 0)
        self.assertEqual(figures["first_edge_us"], 0)
        self.assertAlmostEqual(figures["bias_settle_signed_us"],
                               (edges[edges >= settle][0] - cross) * 1e6, delta=1e-3)
        self.assertAlmostEqual(figures["first_edge_signed_us"],
                               (edges[edges >= first][0] - cross) * 1e6, delta=1e-3)

    def test_cross_level_moves_the_origin(self):
        record = self.path("cross.dat")
        startup_record(record)
        _, default, _ = run_measure("startup", record, "--vdd", "1.8")
        _, lower, _ = run_measure("startup", record, "--vdd", "1.8", "--cross", "0.9")
        self.assertAlmostEqual(lower["first_edge_us"] - default["first_edge_us"], 0.4, delta=1e-3)

    def test_final_value_uses_the_last_5_us(self):
        record = self.path("step.dat")
        startup_record(record, alternate=0, step=(0.6e-3, 72.5e-6))
        code, figures, stderr = run_measure("startup", record, "--vdd", "1.8")
        self.assertEqual(code, 0, stderr)
        self.assertAlmostEqual(figures["vres_final_mv"], 150.6, delta=0.05)

    def test_first_edge_needs_eight_good_periods(self):
        # Spells of 7 and then 8 periods at the final 250 ns, each followed by slow ones.
        for spell, expected_index in ((7, 7 + 7 + 2 + 7 + 3), (8, 7 + 7 + 2)):
            with self.subTest(spell=spell):
                periods = [400e-9] * 7 + [250e-9] * 7 + [400e-9] * 2 + [250e-9] * spell + [400e-9] * 3
                periods += [250e-9] * 400
                edges = 1.2e-6 + np.concatenate([[0], np.cumsum(periods)])
                edges = edges[edges < 79.5e-6]
                record = self.path("spell.dat")
                startup_record(record, edges=edges)
                code, figures, stderr = run_measure("startup", record, "--vdd", "1.8")
                self.assertEqual(code, 0, stderr)
                cross = 1e-6 * 1.619 / 1.8
                self.assertAlmostEqual(figures["first_edge_us"], (edges[expected_index] - cross) * 1e6,
                                       delta=1e-3)

    def test_extra_columns_in_any_order(self):
        record = self.path("order.dat")
        startup_record(record, columns=["time", "v(osc)", "vres", "v(vsup)"])
        code, reordered, stderr = run_measure("startup", record, "--vdd", "1.8")
        self.assertEqual(code, 0, stderr)
        startup_record(record)
        _, plain, _ = run_measure("startup", record, "--vdd", "1.8")
        self.assertEqual(reordered, plain)


class PeriodMeans(unittest.TestCase):
    def test_trapezoid_on_uneven_steps(self):
        measure = load_measure()
        time = np.array([0.0, 1.0, 3.0, 3.5, 7.0])
        integral = measure.Integral(time, 2 * time + 1)
        self.assertAlmostEqual(float(integral.mean(0.0, 7.0)), 8.0)
        self.assertAlmostEqual(float(integral.mean(0.5, 5.0)), 6.5)
        np.testing.assert_allclose(integral.mean(np.array([1.0, 2.0]), np.array([3.0, 6.0])), [5.0, 9.0])


class StartupNeverSettles(Scratch):
    """A part that never settles gets the run's length after the crossing, with a reason."""

    def assertNotSettled(self, record, reason, bias, osc, end=80e-6, cross=0.9e-6):
        code, figures, stderr = run_measure("startup", record, "--vdd", "1.8")
        self.assertEqual(code, 0, stderr)
        self.assertIn(reason, stderr)
        never = (end - cross) * 1e6
        self.assertEqual(figures["bias_settled"], 0.0 if bias else 1.0)
        self.assertEqual(figures["osc_settled"], 0.0 if osc else 1.0)
        if bias:
            self.assertAlmostEqual(figures["bias_settle_us"], never, delta=0.01)
            self.assertNotIn("bias_settle_signed_us", figures)
        else:
            self.assertLess(figures["bias_settle_us"], 20)
        if osc:
            self.assertAlmostEqual(figures["first_edge_us"], never, delta=0.01)
            self.assertNotIn("first_edge_signed_us", figures)
        else:
            self.assertLess(figures["first_edge_us"], 20)
        # at least 60 us, so every start-up limit fails
        self.assertGreater(never, 60)
        return figures

    def test_dead_bias(self):
        record = self.path("dead.dat")
        startup_record(record, bias_final=5e-3, ripple=0, alternate=0)
        figures = self.assertNotSettled(record, "bias never started", bias=True, osc=False)
        self.assertAlmostEqual(figures["vres_final_mv"], 5.0, delta=0.05)

    def test_oscillator_stalls(self):
        record = self.path("stall.dat")
        startup_record(record, stall_after=20)
        self.assertNotSettled(record, "OSC stops", bias=True, osc=True)

    def test_oscillator_stalls_late(self):
        record = self.path("late.dat")
        edges = startup_record(record)
        startup_record(record, stall_after=int(np.count_nonzero(edges < 77e-6)))
        self.assertNotSettled(record, "before the end of the run", bias=True, osc=True)

    def test_too_few_edges(self):
        record = self.path("few.dat")
        startup_record(record, stall_after=15)
        self.assertNotSettled(record, "only 15 rising", bias=True, osc=True)

    def test_bias_settles_too_late(self):
        record = self.path("slow.dat")
        startup_record(record, bias_tau=6e-6)
        self.assertNotSettled(record, "after the bias settles", bias=True, osc=False)

    def test_bias_never_settles(self):
        record = self.path("wobble.dat")
        startup_record(record, alternate=3e-3, alternate_from=0)
        self.assertNotSettled(record, "not within 1%", bias=True, osc=False)


class StartupFailures(Scratch):
    def test_run_ends_too_soon(self):
        record = self.path("short.dat")
        startup_record(record, end=60e-6)
        self.assertFails(["startup", record, "--vdd", "1.8"], "after the supply crossing")

    def test_supply_never_crosses(self):
        record = self.path("low.dat")
        startup_record(record, vdd=1.5)
        self.assertFails(["startup", record, "--vdd", "1.5"], "never reaches")

    def test_missing_column(self):
        record = self.path("columns.dat")
        startup_record(record, columns=["time", "v(vsup)", "v(osc)"])
        self.assertFails(["startup", record, "--vdd", "1.8"], "vres")

    def test_garbled_rows(self):
        record = self.path("clean.dat")
        startup_record(record)
        with open(record) as handle:
            lines = handle.readlines()
        fields = lines[500].split()
        damaged = {
            "word": " ".join(fields[:2] + ["1.2e-3x"] + fields[3:]) + "\n",
            "short": " ".join(fields[:3]) + "\n",
            "blank": "\n",
            "nan": " ".join(fields[:2] + ["nan"] + fields[3:]) + "\n",
        }
        for name, line in damaged.items():
            with self.subTest(name):
                broken = self.path(f"{name}.dat")
                with open(broken, "w") as handle:
                    handle.writelines(lines[:500] + [line] + lines[501:])
                self.assertFails(["startup", broken, "--vdd", "1.8"], ":501:")

    def test_time_goes_backwards(self):
        record = self.path("clean.dat")
        startup_record(record)
        with open(record) as handle:
            lines = handle.readlines()
        lines[300], lines[301] = lines[301], lines[300]
        with open(record, "w") as handle:
            handle.writelines(lines)
        self.assertFails(["startup", record, "--vdd", "1.8"], "backwards")

    def test_missing_and_empty_file(self):
        self.assertFails(["startup", self.path("absent.dat"), "--vdd", "1.8"], "absent.dat")
        empty = self.path("empty.dat")
        open(empty, "w").close()
        self.assertFails(["startup", empty, "--vdd", "1.8"], "empty")


# temperature records

def curved_temperatures(c):
    """T_lin at each temperature such that T_lin + c (T_lin + 40)(T_lin - 85) = T."""
    temps = np.array(TEMPERATURES, dtype=float)
    if c == 0:
        return temps
    b = 1 - 45 * c
    return (-b + np.sqrt(b * b + 4 * c * (3400 * c + temps))) / (2 * c)


def frequencies(c, slope=0.004, f27=2.0, errors=None):
    t_lin = curved_temperatures(c) + (0 if errors is None else np.asarray(errors))
    return f27 * (1 + slope * (t_lin - t_lin[3]))


# dead share in %, different at every temperature
DEAD_SHARES = (4.1, 4.4, 4.9, 5.3, 5.8, 6.6, 7.7)


def write_tempco(path, values, order=None, dead=DEAD_SHARES):
    order = range(len(TEMPERATURES)) if order is None else order
    with open(path, "w") as handle:
        handle.write("# T f_mhz dead_pct\n")
        for index in order:
            handle.write(f"{TEMPERATURES[index]} {values[index]:.12g} {dead[index]:.6g}\n")


def write_curvature(path, c):
    with open(path, "w") as handle:
        handle.write(f"# test curvature\nc = {c:.5e}\n")


class TempcoKnownAnswers(Scratch):
    def setUp(self):
        super().setUp()
        self.zero = self.path("zero.txt")
        write_curvature(self.zero, 0.0)

    def test_slope_and_planted_curvature(self):
        for planted, peak in ((1e-3, 3.837), (-1e-3, -3.906)):
            with self.subTest(planted=planted):
                record, curvature = self.path("f.txt"), self.path("c.txt")
                write_tempco(record, frequencies(planted))
                write_curvature(curvature, planted)
                code, figures, stderr = run_measure("tempco", record, "--curvature", curvature)
                self.assertEqual(code, 0, stderr)
                self.assertAlmostEqual(figures["slope_pct_per_c"], 0.4, delta=1e-6)
                self.assertLess(figures["residual_c"], 1e-3)
                self.assertEqual(figures["curvature_per_c"], planted)

                # uncorrected, the error peaks at 27 C (T_lin = 30.837 C for c = 0.001)
                error = curved_temperatures(planted)[3] - 27
                self.assertAlmostEqual(error, peak, delta=1e-3)
                self.assertAlmostEqual(figures["residual_uncorrected_c"], abs(error), delta=1e-4)
                self.assertAlmostEqual(figures["residual_uncorrected_signed_c"], error, delta=1e-4)

                _, bare, _ = run_measure("tempco", record, "--curvature", self.zero)
                self.assertAlmostEqual(bare["residual_c"], abs(error), delta=1e-4)
                self.assertAlmostEqual(bare["residual_signed_c"], error, delta=1e-4)

    def test_wrong_sign_doubles_the_error(self):
        record, curvature = self.path("f.txt"), self.path("c.txt")
        write_tempco(record, frequencies(1e-3))
        write_curvature(curvature, -1e-3)
        _, figures, _ = run_measure("tempco", record, "--curvature", curvature)
        self.assertGreater(figures["residual_c"], 1.8 * figures["residual_uncorrected_c"])

    def test_negative_slope(self):
        record = self.path("f.txt")
        write_tempco(record, frequencies(0, slope=-0.002))
        _, figures, _ = run_measure("tempco", record, "--curvature", self.zero)
        self.assertAlmostEqual(figures["slope_pct_per_c"], -0.2, delta=1e-6)
        self.assertLess(figures["residual_c"], 1e-6)

    def test_line_order_does_not_matter(self):
        values = frequencies(7e-4)
        forward, shuffled = self.path("forward.txt"), self.path("shuffled.txt")
        write_tempco(forward, values)
        write_tempco(shuffled, values, order=[4, 0, 6, 2, 5, 3, 1])
        _, first, _ = run_measure("tempco", forward, "--curvature", self.zero)
        code, second, stderr = run_measure("tempco", shuffled, "--curvature", self.zero)
        self.assertEqual(code, 0, stderr)
        self.assertEqual(first, second)

    def test_frequency_and_dead_share_at_the_ends(self):
        record = self.path("f.txt")
        for dead, cold, hot in ((DEAD_SHARES, 4.1, 7.7), (DEAD_SHARES[::-1], 7.7, 4.1)):
            for order in (None, [6, 3, 0, 5, 1, 4, 2]):
                with self.subTest(cold=cold, order=order):
                    write_tempco(record, frequencies(0, f27=1.87), order=order, dead=dead)
                    code, figures, stderr = run_measure("tempco", record, "--curvature", self.zero)
                    self.assertEqual(code, 0, stderr)
                    self.assertEqual(figures["dead_share_cold_pct"], cold)
                    self.assertEqual(figures["dead_share_hot_pct"], hot)
                    self.assertAlmostEqual(figures["f27_mhz"], 1.87, delta=1e-9)

    def test_dead_share_leaves_the_residual_alone(self):
        record = self.path("f.txt")
        write_tempco(record, frequencies(7e-4))
        _, first, _ = run_measure("tempco", record, "--curvature", self.zero)
        write_tempco(record, frequencies(7e-4), dead=[0.0] * 7)
        code, second, stderr = run_measure("tempco", record, "--curvature", self.zero)
        self.assertEqual(code, 0, stderr)
        for name in ("slope_pct_per_c", "residual_c", "residual_signed_c", "residual_uncorrected_signed_c"):
            self.assertEqual(first[name], second[name])
        self.assertEqual(second["dead_share_cold_pct"], 0.0)

    def test_worst_error_in_either_sign(self):
        cases = [
            ([0, 0, 1.0, 0, -2.0, 0, 0], -2.0),
            ([0, 0, 2.0, 0, -1.0, 0, 0], 2.0),
            ([0, 0, -1.0, 0, 2.0, 0, 0], 2.0),
            ([0, 0, -2.0, 0, 1.0, 0, 0], -2.0),
        ]
        record = self.path("f.txt")
        for errors, worst in cases:
            with self.subTest(errors=errors):
                write_tempco(record, frequencies(0, errors=errors))
                _, figures, _ = run_measure("tempco", record, "--curvature", self.zero)
                self.assertAlmostEqual(figures["residual_c"], abs(worst), delta=1e-6)
                self.assertAlmostEqual(figures["residual_signed_c"], worst, delta=1e-6)


class TempcoFailures(Scratch):
    def setUp(self):
        super().setUp()
        self.curvature = self.path("c.txt")
        write_curvature(self.curvature, 1e-3)
        self.lines = [f"{temp} {value:.9g} 5.0\n" for temp, value in zip(TEMPERATURES, frequencies(1e-3))]

    def check_record(self, lines, reason):
        record = self.path("f.txt")
        with open(record, "w") as handle:
            handle.writelines(lines)
        self.assertFails(["tempco", record, "--curvature", self.curvature], reason)

    def test_bad_records(self):
        cases = {
            "missing": (self.lines[:5] + self.lines[6:], "no frequency at [65]"),
            "duplicate": (self.lines + [self.lines[2]], "given twice"),
            "zero": (self.lines[:3] + ["27 0 5.0\n"] + self.lines[4:], "not positive"),
            "negative": (self.lines[:3] + ["27 -2.0 5.0\n"] + self.lines[4:], "not positive"),
            "unknown": (self.lines + ["30 2.0 5.0\n"], "not one of"),
            "word": (self.lines[:3] + ["27 2.0MHz 5.0\n"] + self.lines[4:], "not a number"),
            "no dead share": (self.lines[:3] + ["27 2.0\n"] + self.lines[4:], "expected"),
            "fields": (self.lines[:3] + ["27 2.0 5.0 2.1\n"] + self.lines[4:], "expected"),
            "dead word": (self.lines[:6] + ["85 2.5 5.0%\n"], "not a number"),
            "dead negative": (self.lines[:6] + ["85 2.5 -0.5\n"], "dead share -0.5"),
            "dead whole period": (self.lines[:6] + ["85 2.5 100\n"], "dead share 100"),
            "dead nan": (self.lines[:6] + ["85 2.5 nan\n"], "dead share nan"),
            "flat": ([f"{temp} 2.0 5.0\n" for temp in TEMPERATURES], "undefined"),
        }
        for name, (lines, reason) in cases.items():
            with self.subTest(name):
                self.check_record(lines, reason)

    def test_bad_curvature_files(self):
        record = self.path("f.txt")
        with open(record, "w") as handle:
            handle.writelines(self.lines)
        cases = {
            "word": "c = abc\n",
            "twice": "c = 1e-3\nc = 2e-3\n",
            "none": "# only a comment\n",
            "other": "c = 1e-3\nd = 2\n",
            "bare": "1e-3\n",
            "infinite": "c = inf\n",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with open(self.curvature, "w") as handle:
                    handle.write(text)
                self.assertFails(["tempco", record, "--curvature", self.curvature], "c.txt")
        self.assertFails(["tempco", record, "--curvature", self.path("absent.txt")], "absent.txt")

    def test_missing_record(self):
        self.assertFails(["tempco", self.path("absent.txt"), "--curvature", self.curvature], "absent.txt")


class FitCurvature(Scratch):
    def test_recovers_planted_curvature(self):
        for planted in (7.5e-4, -4.2e-4):
            with self.subTest(planted=planted):
                record, curvature = self.path("f.txt"), self.path("c.txt")
                write_tempco(record, frequencies(planted), order=[6, 5, 4, 3, 2, 1, 0])
                code, figures, stderr = run_measure(
                    "fit-curvature", record, "--out", curvature, "--source", "tempco bench, tt")
                self.assertEqual(code, 0, stderr)
                self.assertAlmostEqual(figures["c"] / planted, 1, delta=1e-5)

                with open(curvature) as handle:
                    text = handle.read()
                self.assertIn("make curvature", text)
                self.assertIn("tempco bench, tt", text)
                self.assertTrue(text.startswith("#"))
                self.assertEqual(text.splitlines()[-1], f"c = {figures['c']:.5e}")

                _, checked, _ = run_measure("tempco", record, "--curvature", curvature)
                self.assertLess(checked["residual_c"], 1e-3)

    def test_least_squares_on_noisy_points(self):
        # Only the 0 C point is off, by +1 C in T_lin, so c = -g / sum(g^2) with g = -3400.
        record, curvature = self.path("f.txt"), self.path("c.txt")
        write_tempco(record, frequencies(0, errors=[0, 0, 1.0, 0, 0, 0, 0]))
        _, figures, _ = run_measure("fit-curvature", record, "--out", curvature)
        g = np.array([(t + 40) * (t - 85) for t in TEMPERATURES], dtype=float)
        g[2] = (1 + 40) * (1 - 85)
        self.assertAlmostEqual(figures["c"] / (-g[2] / np.sum(g ** 2)), 1, delta=1e-5)

    def test_fails_without_writing(self):
        record, curvature = self.path("f.txt"), self.path("c.txt")
        values = frequencies(7.5e-4)
        with open(record, "w") as handle:
            for temp, value in list(zip(TEMPERATURES, values))[:-1]:
                handle.write(f"{temp} {value} 5.0\n")
        self.assertFails(["fit-curvature", record, "--out", curvature], "no frequency at [85]")
        self.assertFalse(os.path.exists(curvature))


class CurvatureRtl(Scratch):
    def convert(self, text):
        source, header = self.path("c.txt"), self.path("c.svh")
        with open(source, "w") as handle:
            handle.write(text)
        code, figures, stderr = run_measure("curvature-rtl", source, "--out", header)
        self.assertEqual(code, 0, stderr)
        with open(header) as handle:
            lines = handle.read().splitlines()
        return figures["CURVATURE"], lines

    def test_committed_value(self):
        steps, lines = self.convert("# from the typical corner\nc = 8.15944e-05\n")
        self.assertEqual(steps, 1369)
        self.assertTrue(lines[0].startswith("// Generated by benches/measure.py curvature-rtl"))
        self.assertEqual(lines[-1], "localparam logic signed [15:0] CURVATURE = 16'sd1369;")

    def test_negative_value(self):
        steps, lines = self.convert("c = -8.15944e-05\n")
        self.assertEqual(steps, -1369)
        self.assertEqual(lines[-1], "localparam logic signed [15:0] CURVATURE = -16'sd1369;")

    def test_halves_round_up(self):
        for value, expected in ((1368.5, 1369), (-1368.5, -1368), (-1368.75, -1369), (32766.9, 32767)):
            with self.subTest(value=value):
                steps, _ = self.convert(f"c = {value * 2.0 ** -24!r}\n")
                self.assertEqual(steps, expected)

    def test_fails_without_writing(self):
        source, header = self.path("c.txt"), self.path("c.svh")
        cases = {
            "large": ("c = 2e-3\n", "beyond"),
            "negative limit": (f"c = {-32768 * 2.0 ** -24!r}\n", "beyond"),
            "word": ("c = abc\n", "not a number"),
            "none": ("# only a comment\n", "exactly one"),
        }
        for name, (text, reason) in cases.items():
            with self.subTest(name):
                with open(source, "w") as handle:
                    handle.write(text)
                self.assertFails(["curvature-rtl", source, "--out", header], reason)
                self.assertFalse(os.path.exists(header))
        self.assertFails(["curvature-rtl", self.path("absent.txt"), "--out", header], "absent.txt")
        self.assertFalse(os.path.exists(header))


if __name__ == "__main__":
    unittest.main()
