"""Known-answer and failure tests of benches/review/grid.py."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = os.path.join(ROOT, "benches", "review", "grid.py")
CASE = os.path.join(ROOT, "tests", "cases", "grid", "run")
LIMITS = os.path.join(ROOT, "signoff", "thermo.limits.toml")

TT = "| tt_162_rc_low | +0.25 | -0.50 | 4.50 | 5.50 | 1.9000 | met |"
FS = "| fs_198_rc_low | -2.50 | -2.00 | 6.00 | 9.50 | 2.8125 | missed |"
SF = "| sf_198_rc_high | +1.50 | +1.25 | 3.25 | 4.75 | 1.3000 | met |"


def run_grid(folder, *crossings, limits=LIMITS):
    result = subprocess.run([sys.executable, GRID, folder, *crossings, "--limits", limits],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout.splitlines(), result.stderr


class KnownAnswers(unittest.TestCase):
    def test_table_and_summary(self):
        code, lines, stderr = run_grid(CASE, "tt_162_rc_low", "fs_198_rc_low", "sf_198_rc_high")
        self.assertEqual(code, 1, stderr)
        self.assertEqual(lines[2:5], [TT, FS, SF])
        self.assertIn("2 of 3 crossings within 2 C", lines)
        self.assertIn("largest residual -2.50 C at fs_198_rc_low", lines)
        self.assertIn("missed: fs_198_rc_low", lines)
        self.assertFalse([line for line in lines if line.startswith("failed")])

    def test_all_met(self):
        code, lines, stderr = run_grid(CASE, "sf_198_rc_high", "tt_162_rc_low")
        self.assertEqual(code, 0, stderr)
        self.assertEqual(lines[2:4], [SF, TT])
        self.assertIn("2 of 2 crossings within 2 C", lines)

    def test_largest_residual_in_either_order(self):
        for crossings, worst in (
            (("tt_162_rc_low", "sf_198_rc_high"), "+1.50 C at sf_198_rc_high"),
            (("sf_198_rc_high", "tt_162_rc_low"), "+1.50 C at sf_198_rc_high"),
            (("sf_198_rc_high", "fs_198_rc_low"), "-2.50 C at fs_198_rc_low"),
            (("fs_198_rc_low", "sf_198_rc_high"), "-2.50 C at fs_198_rc_low"),
        ):
            with self.subTest(crossings=crossings):
                _, lines, _ = run_grid(CASE, *crossings)
                self.assertIn(f"largest residual {worst}", lines)

    def test_limit_comes_from_the_limits_file(self):
        with tempfile.TemporaryDirectory() as folder:
            limits = os.path.join(folder, "limits.toml")
            with open(limits, "w") as handle:
                handle.write('[[spec]]\nname = "residual_stretch"\nmax = 1.0\n\n'
                             '[[spec]]\nname = "residual"\nmax = 3.0\n')
            code, lines, stderr = run_grid(CASE, "fs_198_rc_low", "sf_198_rc_high", limits=limits)
        self.assertEqual(code, 0, stderr)
        self.assertEqual(lines[2], FS.replace("missed", "met"))
        self.assertIn("2 of 2 crossings within 3 C", lines)


class Failures(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.run_folder = os.path.join(folder.name, "run")
        shutil.copytree(CASE, self.run_folder)

    def spec(self, *parts):
        return os.path.join(self.run_folder, "spec", *parts)

    def post_log(self, crossing):
        return self.spec("tempco", crossing, "post.log")

    def rewrite(self, path, old, new):
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def assertFailed(self, crossing, reason, crossings=("tt_162_rc_low", "sf_198_rc_high")):
        code, lines, stderr = run_grid(self.run_folder, *crossings)
        self.assertEqual(code, 1, stderr)
        rows = [line for line in lines if line.startswith(f"| {crossing} |")]
        self.assertEqual(len(rows), 1, lines)
        self.assertIn("failed: ", rows[0])
        self.assertIn(reason, rows[0])
        self.assertIn(crossing, [line for line in lines if line.startswith("failed:")][0])
        return lines

    def test_crossing_never_run(self):
        lines = self.assertFailed("tt_198_rc_low", "no residual in values.csv",
                                  crossings=("tt_162_rc_low", "tt_198_rc_low", "sf_198_rc_high"))
        self.assertEqual(lines[2], TT)
        self.assertEqual(lines[4], SF)
        self.assertIn("2 of 3 crossings within 2 C", lines)

    def test_run_voided(self):
        # signoff writes no value for a run that it voided, although post.log may be there
        self.rewrite(self.spec("values.csv"), "residual,sf_198_rc_high,1.5,C,schematic\n", "")
        self.assertFailed("sf_198_rc_high", "no residual in values.csv")

    def test_missing_post_log(self):
        os.remove(self.post_log("sf_198_rc_high"))
        self.assertFailed("sf_198_rc_high", "post.log")

    def test_bad_post_logs(self):
        cases = {
            "garbled": ("dead_share_hot_pct = 4.75", "dead_share_hot_pct 4.75", "unparsed line"),
            "word": ("dead_share_hot_pct = 4.75", "dead_share_hot_pct = 4.75%", "not a number"),
            "nan": ("f27_mhz = 1.3", "f27_mhz = nan", "not finite"),
            "missing": ("dead_share_cold_pct = 3.25\n", "", "no dead_share_cold_pct"),
            "twice": ("f27_mhz = 1.3\n", "f27_mhz = 1.3\nf27_mhz = 1.3\n", "f27_mhz given twice"),
            "stale": ("residual_signed_c = 1.5", "residual_signed_c = 0.75", "values.csv 1.5 C"),
            "error": ("slope_pct_per_c = 0.355\n", "measure.py tempco: no frequency at [85] C\n", "unparsed line"),
        }
        for name, (old, new, reason) in cases.items():
            with self.subTest(name):
                shutil.copy(os.path.join(CASE, "spec", "tempco", "sf_198_rc_high", "post.log"),
                            self.post_log("sf_198_rc_high"))
                self.rewrite(self.post_log("sf_198_rc_high"), old, new)
                self.assertFailed("sf_198_rc_high", reason)

    def test_residual_given_twice(self):
        self.rewrite(self.spec("values.csv"), "residual,sf_198_rc_high,1.5,C,schematic\n",
                     "residual,sf_198_rc_high,1.5,C,schematic\nresidual,sf_198_rc_high,1.5,C,schematic\n")
        self.assertFailed("sf_198_rc_high", "given twice in values.csv")

    def test_bad_values_file_fails_every_crossing(self):
        cases = {
            "header": ("row,where,value,unit,netlist", "row,where,value", "header"),
            "word": ("residual,tt_162_rc_low,0.25,C", "residual,tt_162_rc_low,0.25C,C", "not a number"),
            "short": ("slope,fs_198_rc_low,0.402,%/C,schematic", "slope,fs_198_rc_low", "expected 5 fields"),
        }
        original = os.path.join(CASE, "spec", "values.csv")
        for name, (old, new, reason) in cases.items():
            with self.subTest(name):
                shutil.copy(original, self.spec("values.csv"))
                self.rewrite(self.spec("values.csv"), old, new)
                for crossing in ("tt_162_rc_low", "sf_198_rc_high"):
                    self.assertFailed(crossing, reason)
        os.remove(self.spec("values.csv"))
        for crossing in ("tt_162_rc_low", "sf_198_rc_high"):
            self.assertFailed(crossing, "values.csv")

    def test_missing_folder(self):
        code, lines, _ = run_grid(os.path.join(self.run_folder, "absent"), "tt_162_rc_low")
        self.assertEqual(code, 1)
        self.assertTrue(lines[2].startswith("| tt_162_rc_low |"))
        self.assertIn("failed: values.csv", lines[2])

    def test_bad_limits_and_arguments(self):
        with tempfile.TemporaryDirectory() as folder:
            limits = os.path.join(folder, "limits.toml")
            for text in ('[[spec]]\nname = "residual_stretch"\nmax = 1.0\n', '[[spec]]\nname = "residual"\nmin = 1\n',
                         '[[spec]\nname = "residual"\n'):
                with self.subTest(text=text):
                    with open(limits, "w") as handle:
                        handle.write(text)
                    code, lines, stderr = run_grid(CASE, "tt_162_rc_low", limits=limits)
                    self.assertEqual(code, 2)
                    self.assertEqual(lines, [])
                    self.assertIn("limits.toml", stderr)
            code, lines, _ = run_grid(CASE, "tt_162_rc_low", limits=os.path.join(folder, "absent.toml"))
            self.assertEqual((code, lines), (2, []))
        code, lines, _ = run_grid(CASE, "tt_162_rc_low", "tt_162_rc_low")
        self.assertEqual((code, lines), (2, []))


if __name__ == "__main__":
    unittest.main()
