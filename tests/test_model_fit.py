import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_fit import quadratic_fit, relative_law, resistor_units, slope, zero_crossing  # noqa: E402

TEMPERATURES = [t - 27.0 for t in range(-40, 126, 15)]


class QuadraticFit(unittest.TestCase):
    def test_known_quadratic(self):
        ys = [0.56 - 0.00096 * x - 1.2e-6 * x * x for x in TEMPERATURES]
        a0, a1, a2 = quadratic_fit(TEMPERATURES, ys)
        self.assertAlmostEqual(a0, 0.56, places=12)
        self.assertAlmostEqual(a1, -0.00096, places=14)
        self.assertAlmostEqual(a2, -1.2e-6, places=16)

    def test_relative_law(self):
        ys = [1380.0 * (1 + 3.1e-3 * x + 3e-7 * x * x) for x in TEMPERATURES]
        y0, t1, t2 = relative_law(TEMPERATURES, ys)
        self.assertAlmostEqual(y0, 1380.0, places=8)
        self.assertAlmostEqual(t1, 3.1e-3, places=12)
        self.assertAlmostEqual(t2, 3e-7, places=14)

    def test_too_few_or_garbled_points_fail(self):
        with self.assertRaises(ValueError):
            quadratic_fit([0.0, 1.0], [1.0, 2.0])
        with self.assertRaises(ValueError):
            quadratic_fit([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0])
        with self.assertRaises(ValueError):
            quadratic_fit([0.0, 1.0, 2.0], [1.0, 2.0])
        with self.assertRaises(ValueError):
            quadratic_fit([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


class Slope(unittest.TestCase):
    def test_known_slope_both_signs(self):
        self.assertAlmostEqual(slope([2.97, 3.3, 3.63], [0.5, 0.5033, 0.5066]), 0.01, places=12)
        self.assertAlmostEqual(slope([2.97, 3.3, 3.63], [0.5066, 0.5033, 0.5]), -0.01, places=12)

    def test_flat_x_fails(self):
        with self.assertRaises(ValueError):
            slope([3.3, 3.3], [1.0, 2.0])


class ZeroCrossing(unittest.TestCase):
    def test_falling_and_rising(self):
        xs = [0.87 + 0.001 * k for k in range(41)]
        falling = [-(x - 0.8903) * 7 for x in xs]
        rising = [(x - 0.8897) * 7 for x in xs]
        self.assertAlmostEqual(zero_crossing(xs, falling), 0.8903, places=10)
        self.assertAlmostEqual(zero_crossing(xs, rising), 0.8897, places=10)

    def test_no_or_two_crossings_fail(self):
        with self.assertRaises(ValueError):
            zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
        with self.assertRaises(ValueError):
            zero_crossing([0.0, 1.0, 2.0], [1.0, -1.0, 1.0])
        with self.assertRaises(ValueError):
            zero_crossing([0.0, 1.0, 2.0], [1.0, float("nan"), -1.0])


class ResistorUnits(unittest.TestCase):
    def test_counts_in_core_only_without_dummies(self):
        text = (ROOT / "tests/cases/model_units.spice").read_text()
        self.assertEqual(resistor_units(text, "vref_core"), {"rsil": 2, "rhigh": 3})
        self.assertEqual(resistor_units(text, "vref_ladder"), {"rsil": 1, "rhigh": 1})

    def test_missing_subckt_fails(self):
        with self.assertRaises(ValueError):
            resistor_units("* empty\n", "vref_core")


if __name__ == "__main__":
    unittest.main()
