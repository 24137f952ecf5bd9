import random
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/dev"))
sys.path.insert(0, str(ROOT / "benches"))

import model_record  # noqa: E402


class Draw(unittest.TestCase):
    def test_mean_and_spread_of_the_samples(self):
        samples = [[0.0, 10.0], [2.0, 14.0], [1.0, 12.0]]
        rng = random.Random(1)
        parts = [model_record.draw(samples, rng) for _ in range(20000)]
        for column, mean, sigma in ((0, 1.0, 1.0), (1, 12.0, 2.0)):
            values = [part[column] for part in parts]
            average = sum(values) / len(values)
            spread = (sum((v - average) ** 2 for v in values) / (len(values) - 1)) ** 0.5
            self.assertAlmostEqual(average, mean, delta=0.05 * sigma)
            self.assertAlmostEqual(spread, sigma, delta=0.03 * sigma)

    def test_correlation_kept(self):
        samples = [[0.0, 0.0], [1.0, 2.0], [2.0, 4.0]]
        part = model_record.draw(samples, random.Random(3))
        self.assertAlmostEqual(part[1], 2 * part[0], places=12)


class Parameters(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "part.txt"
            model_record.write_parameters(path, {"n0": 1.39, "r1_rsil_units": 14.2},
                                          {0: [76000.0, 1e-3, 1e-6], 1: [76500.0, 1e-3, 1e-6]})
            scalars, taps = model_record.read_parameters(path)
        self.assertEqual(scalars, {"n0": 1.39, "r1_rsil_units": 14.0})
        self.assertEqual(taps[1], [76500.0, 1e-3, 1e-6])

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "part.txt"
            path.write_text("n0 one\n")
            with self.assertRaises(ValueError):
                model_record.read_parameters(path)


if __name__ == "__main__":
    unittest.main()
