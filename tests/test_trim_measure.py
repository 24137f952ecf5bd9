import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from trim_measure import (cover_margin_pct, deviation_pct, nearest_code,  # noqa: E402
                          read_figures, series)

CASES = ROOT / "tests" / "cases"


def ladder(bottom, step):
    return [bottom + step * code for code in range(32)]


class NearestCode(unittest.TestCase):
    def test_known_answer(self):
        # 0.92 V + 5 mV a code: 1.000 V lies at code 16 exactly
        self.assertEqual(nearest_code(ladder(0.92, 0.005), 1.000), 16)

    def test_rounds_to_the_nearer_side(self):
        codes = ladder(0.92, 0.005)
        self.assertEqual(nearest_code(codes, 1.0004), 16)   # 0.08 step above code 16
        self.assertEqual(nearest_code(codes, 1.0046), 17)   # 0.92 step above code 16
        self.assertEqual(nearest_code(codes, 0.9954), 15)

    def test_descending_ladder(self):
        # the same values in the other order pick the mirrored code
        self.assertEqual(nearest_code(ladder(1.075, -0.005), 1.0046), 14)

    def test_ends(self):
        codes = ladder(0.92, 0.005)
        self.assertEqual(nearest_code(codes, 0.5), 0)
        self.assertEqual(nearest_code(codes, 1.5), 31)

    def test_short_input_fails(self):
        with self.assertRaises(ValueError):
            nearest_code(ladder(0.92, 0.005)[:31], 1.0)


class CoverMargin(unittest.TestCase):
    def test_known_answer(self):
        # code 0 at 0.92 V, code 31 at 1.075 V: 80 mV below, 75 mV above
        self.assertAlmostEqual(cover_margin_pct(ladder(0.92, 0.005), 1.0), 7.5)

    def test_lesser_side_either_way(self):
        self.assertAlmostEqual(cover_margin_pct(ladder(0.95, 0.005), 1.0), 5.0)
        self.assertAlmostEqual(cover_margin_pct(ladder(0.90, 0.005), 1.0), 5.5)

    def test_uncovered_is_negative(self):
        self.assertAlmostEqual(cover_margin_pct(ladder(1.01, 0.005), 1.0), -1.0)


class Deviation(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(deviation_pct([1.00, 1.01, 0.995], 1.0), 1.0)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(deviation_pct([0.97, 1.02], 1.0), 3.0)
        self.assertAlmostEqual(deviation_pct([1.02, 0.97], 1.0), 3.0)
        self.assertAlmostEqual(deviation_pct([1.03, 0.98], 1.0), 3.0)
        self.assertAlmostEqual(deviation_pct([0.98, 1.03], 1.0), 3.0)

    def test_relative_to_reference(self):
        self.assertAlmostEqual(deviation_pct([2.02], 2.0), 1.0)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            deviation_pct([], 1.0)


class LogReading(unittest.TestCase):
    def test_good_log(self):
        figures = read_figures((CASES / "trim_log_good.txt").read_text())
        self.assertEqual(series(figures, "vcode", 3), [0.93, 0.935, 0.94])

    def test_missing_figure_fails(self):
        figures = read_figures((CASES / "trim_log_good.txt").read_text())
        with self.assertRaises(ValueError):
            series(figures, "vcode", 4)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            read_figures((CASES / "trim_log_garbled.txt").read_text())

    def test_nan_fails(self):
        with self.assertRaises(ValueError):
            read_figures((CASES / "trim_log_nan.txt").read_text())

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            series(read_figures(""), "vcode", 32)


if __name__ == "__main__":
    unittest.main()
