"""Known-answer and failure tests of the model records, benches/model/records.py."""

import importlib.util
import os
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("records", ROOT / "benches" / "model" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

GOOD = "trim 5903 9934 5903 32516\npoint -40 5902 -5124\npoint 27 8000 3520\nend\n"


class Points(unittest.TestCase):
    def test_errors_in_degrees(self):
        trim, points = records.read_points(GOOD)
        self.assertEqual(trim, (5903, 9934, 5903, 32516))
        # -5124/128 = -40.03125 C and 3520/128 = 27.5 C
        self.assertEqual(records.errors_c(points), [-0.03125, 0.5])

    def test_summary_and_its_worst_in_both_orders(self):
        points = [(-40.0, 0, -5120 + 64), (27.0, 0, 27 * 128 - 128)]
        mean, spread, worst, worst_temp = records.summary(points)
        self.assertAlmostEqual(mean, -0.25)
        self.assertAlmostEqual(spread, 0.75)
        self.assertEqual((worst, worst_temp), (-1.0, 27.0))
        self.assertEqual(records.summary(points[::-1])[2:], (-1.0, 27.0))

    def test_incomplete_or_garbled_records_fail(self):
        for text in (GOOD.replace("end\n", ""), GOOD.replace("trim 5903 9934 5903 32516\n", ""),
                     GOOD.replace("8000", "x"), "ERROR: conversion ended with ERR\n" + GOOD,
                     "trim 1 2 1 2\nend\n"):
            with self.subTest(text=text), self.assertRaises(records.RecordError):
                records.read_points(text)


class Parameters(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_parameters(self):
        text = "".join(f"{name} = {index + 1}.5e-6\n" for index, name in enumerate(records.PARAMETERS))
        found = records.read_parameters(self.write(text))
        self.assertEqual(found["CURRENT_27"], 1.5e-6)
        self.assertEqual(found["VREF_V"], 9.5e-6)

    def test_missing_or_garbled_parameters_fail(self):
        text = "".join(f"{name} = 1\n" for name in records.PARAMETERS)
        for bad in (text.replace("VREF_V = 1\n", ""), text.replace("= 1\n", "= one\n", 1), text + "oops\n"):
            with self.subTest(bad=bad), self.assertRaises(records.RecordError):
                records.read_parameters(self.write(bad))
        with self.assertRaises(records.RecordError):
            records.read_parameters("/nonexistent/model_params.txt")


if __name__ == "__main__":
    unittest.main()
