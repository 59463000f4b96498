"""Known-answer and failure tests of layout/review.py."""

import importlib.util
import json
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "review.py")
CASES = os.path.join(ROOT, "tests", "cases", "layout")

spec = importlib.util.spec_from_file_location("review", SCRIPT)
review = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review)


def case(name):
    return os.path.join(CASES, name)


def klayout_python():
    """The Python that has KLayout's module; the layout tests fail without it."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise AssertionError("PYTHON_EXE is not set, so the layout tests cannot run")
    return python


def on_tiny_pair(code, *options):
    """Writes the tiny pair's GDS with the given options and runs code on it in KLayout's
    Python, with `review` imported and `layout, cell` loaded; returns what the code prints."""
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "tiny.gds")
        subprocess.run([klayout_python(), case("tiny_pair.py"), gds, *options], check=True)
        prelude = (f"import json, sys\nsys.path.insert(0, {os.path.dirname(SCRIPT)!r})\nimport review\n"
                   f"layout, cell = review.load({gds!r})\n")
        result = subprocess.run([klayout_python(), "-c", prelude + code], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return json.loads(result.stdout)


PAIR = ("boxes = review.group(review.gates(layout, cell), (4.0, 1.0), True, 6, 'pair')\n")


class Couplings(unittest.TestCase):
    def figures(self, name):
        nets, caps = review.read_netlist(case(name))
        return review.couplings(nets, caps)

    def test_sums_and_partners(self):
        found = self.figures("couplings.spice")
        total, (partner, worst) = found["vref"]
        self.assertAlmostEqual(total * 1e15, 0.5, places=6)
        self.assertEqual(partner, "xosc_xcmp_tail")
        self.assertAlmostEqual(worst * 1e15, 0.3, places=6)
        total, (partner, worst) = found["vbp2"]
        self.assertAlmostEqual(total * 1e15, 0.45, places=6)
        self.assertEqual(partner, "xosc_xos_td")
        self.assertAlmostEqual(worst * 1e15, 0.25, places=6)
        self.assertAlmostEqual(found["vbp"][0] * 1e15, 0.05, places=6)
        self.assertEqual(found["vbpc"][0], 0.0)
        self.assertEqual(found["vr"], (0.0, ("none", 0.0)))
        total, (partner, worst) = found["vn"]
        self.assertAlmostEqual(total * 1e15, 0.19, places=6)
        self.assertEqual(partner, "ramp")
        self.assertAlmostEqual(worst * 1e15, 0.15, places=6)

    def test_worst_in_both_orders(self):
        nets, caps = review.read_netlist(case("couplings.spice"))
        swapped = {tuple(reversed(pair)): value for pair, value in caps.items()}
        for table in (caps, swapped):
            self.assertEqual(review.couplings(nets, table)["vbp2"][1][0], "xosc_xos_td")
        caps[("vbp2", "xosc_cmp")] = 3e-16
        self.assertEqual(review.couplings(nets, caps)["vbp2"][1][0], "xosc_cmp")

    def test_garbled_value(self):
        with self.assertRaises(review.ReviewError):
            review.read_netlist(case("garbled.spice"))

    def test_missing_quiet_net(self):
        with self.assertRaises(review.ReviewError):
            self.figures("no_vr.spice")

    def test_no_capacitors(self):
        with self.assertRaises(review.ReviewError):
            review.read_netlist(case("no_caps.spice"))

    def test_missing_file(self):
        with self.assertRaises(review.ReviewError):
            review.read_netlist(case("missing.spice"))

    def test_command_fails_without_inputs(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_NETLIST", None)
        for arguments in ([], ["--netlist", case("missing.spice")], ["--gds", case("missing.gds"),
                                                                     "--netlist", case("couplings.spice")]):
            result = subprocess.run([klayout_python(), SCRIPT, *arguments], capture_output=True,
                                    env=environment, cwd=ROOT)
            self.assertNotEqual(result.returncode, 0)


class PairGeometry(unittest.TestCase):
    def test_well_gaps(self):
        code = PAIR + "gaps, offset = review.pair_figures(layout, cell, boxes)\nprint(json.dumps(gaps))"
        self.assertEqual([round(g, 4) for g in on_tiny_pair(code)], [2.5, 2.5, 2.5, 2.5])
        # a notch over the B fingers halves their distance; the A fingers see its corners
        gaps = on_tiny_pair(code, "--notch", "1.25")
        self.assertEqual([round(g, 4) for g in gaps], [1.4841, 1.25, 1.25, 1.4841])

    def test_centroid(self):
        code = PAIR + "gaps, offset = review.pair_figures(layout, cell, boxes)\nprint(json.dumps(offset))"
        self.assertAlmostEqual(on_tiny_pair(code, "--order", "ABBA"), 0.0, places=6)
        self.assertAlmostEqual(on_tiny_pair(code, "--order", "ABAB"), 5.0, places=6)
        self.assertAlmostEqual(on_tiny_pair(code, "--order", "AABB"), 10.0, places=6)
        self.assertAlmostEqual(on_tiny_pair(code, "--order", "BBAA"), 10.0, places=6)

    def test_unnamed_fingers_fail(self):
        code = PAIR + "review.pair_figures(layout, cell, boxes)\nprint(0)"
        with self.assertRaises(AssertionError):
            on_tiny_pair(code, "--order", "AAAB")

    def test_mim_over_gates(self):
        code = PAIR + "print(json.dumps(review.mim_over(layout, cell, boxes)))"
        self.assertAlmostEqual(on_tiny_pair(code, "--mim"), 2.0, places=6)
        self.assertEqual(on_tiny_pair(code), 0.0)

    def test_area(self):
        self.assertAlmostEqual(on_tiny_pair("print(json.dumps(review.area_um2(layout, cell)))"), 39.0 * 6.0,
                               places=3)

    def test_gate_count_must_match(self):
        with self.assertRaises(AssertionError):
            on_tiny_pair(PAIR + "print(0)", "--fingers", "5")


if __name__ == "__main__":
    unittest.main()
