"""Known-answer and failure tests of the attribution and comparator-share review benches."""

import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "review", "comparator.sp")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", "review", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


attribution = load("attribution")
share = load("comparator_share")


def devices(text):
    rows = {}
    for line in text.split("\n"):
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            rows[fields[0].lower()] = [name.lower() for name in fields[1:5]]
    return rows


class Bow(unittest.TestCase):
    def test_straight_line_has_no_bow(self):
        self.assertAlmostEqual(attribution.bow_c(1.0, 1.0 + 67 / 125, 2.0), 0.0)

    def test_sign_and_size(self):
        # mid 1 % of the span high reads +1.25 C, low reads -1.25 C
        self.assertAlmostEqual(attribution.bow_c(1.0, 1.0 + 67 / 125 + 0.01, 2.0), 1.25)
        self.assertAlmostEqual(attribution.bow_c(1.0, 1.0 + 67 / 125 - 0.01, 2.0), -1.25)

    def test_falling_quantity(self):
        self.assertAlmostEqual(attribution.bow_c(2.0, 2.0 - 67 / 125 - 0.01, 1.0), 1.25)

    def test_no_span_fails(self):
        with self.assertRaises(attribution.model_run.BenchError):
            attribution.bow_c(1.0, 1.1, 1.0)


class Attribute(unittest.TestCase):
    def records(self):
        current = [{"temp_c": t, "iramp_ua": i} for t, i in ((-40, 2.0), (27, 2.5), (85, 3.0))]
        osc = [{"temp_c": t, "period_ns": p, "ramp_ns": p - d, "delay_ns": dl, "width_ns": w, "start_mv": 0.5}
               for t, p, d, dl, w in ((-40, 600.0, 30.0, 20.0, 8.0), (27, 500.0, 26.0, 16.0, 6.0),
                                      (85, 400.0, 20.0, 12.0, 5.0))]
        return current, osc

    def test_parts(self):
        figures = attribution.attribute(*self.records())
        self.assertAlmostEqual(figures["dead_m40_ns"], 30.0)
        self.assertAlmostEqual(figures["dead_85_pct"], 5.0)
        self.assertAlmostEqual(figures["rest_27_ns"], 4.0)
        self.assertAlmostEqual(figures["charge_m40_fc"], 60.0)
        self.assertAlmostEqual(figures["freq_27_mhz"], 2.0)
        self.assertAlmostEqual(figures["bow_current_c"], attribution.bow_c(2.0, 2.5, 3.0))
        self.assertAlmostEqual(figures["bow_dead_c"], figures["bow_osc_c"] - figures["bow_current_c"])

    def test_hot_and_cold_not_swapped(self):
        current, osc = self.records()
        figures = attribution.attribute(current, osc)
        self.assertGreater(figures["delay_m40_ns"], figures["delay_85_ns"])
        self.assertAlmostEqual(figures["iramp_85_ua"], 3.0)


class Swap(unittest.TestCase):
    def test_schematic_first_stage(self):
        with open(CASE) as handle:
            text = handle.read()
        rows = devices(share.swapped_netlist(text))
        self.assertEqual(rows["xp1"][:3], ["d2", "inn", "tail"])
        self.assertEqual(rows["xp2"][:3], ["d1", "inp", "tail"])
        self.assertEqual(rows["xn1"][:3], ["d2", "d1", "vss"])
        self.assertEqual(rows["xn2"][:3], ["d1", "d1", "vss"])
        self.assertEqual(rows["xn3"][:3], ["out", "d2", "vss"])
        self.assertEqual(rows["xt1"][:3], ["tail", "vbp2", "vdd"])

    def test_devices_in_the_other_order(self):
        with open(CASE) as handle:
            lines = handle.read().split("\n")
        order = [2, 4, 3, 6, 5]
        text = "\n".join(lines[:2] + [lines[i] for i in order] + lines[7:])
        rows = devices(share.swapped_netlist(text))
        self.assertEqual(rows["xp1"][:2], ["d2", "inn"])
        self.assertEqual(rows["xp2"][:2], ["d1", "inp"])
        self.assertEqual(rows["xn1"][0], "d2")
        self.assertEqual(rows["xn2"][0], "d1")

    def test_swap_twice_restores(self):
        with open(CASE) as handle:
            text = handle.read()
        self.assertEqual(devices(share.swapped_netlist(share.swapped_netlist(text))), devices(text))

    def test_missing_stage_fails(self):
        with open(CASE) as handle:
            text = handle.read()
        broken = "\n".join(line for line in text.split("\n") if not line.startswith("XP2"))
        with self.assertRaises(share.model_run.BenchError):
            share.swapped_netlist(broken)
        with self.assertRaises(share.model_run.BenchError):
            share.swapped_netlist("* empty\n")


if __name__ == "__main__":
    unittest.main()
