import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

UNITS = (ROOT / "tests/cases/model_units.spice").read_text()
TARGET = 0.89


def block_figures(n0=1.39, vgs=0.558, offset=0.0004, supply_gain=0.01, trim_lsb=0.0002):
    """Block figures of a made-up part whose parameters are known."""
    figures = {}
    temps = list(model.TEMPERATURES)
    for s, supply in enumerate(model.SUPPLIES):
        for i, celsius in enumerate(temps):
            dt = celsius - 27.0
            rsil = 1380.0 * (1 + 3.1e-3 * dt)
            rhigh = 610.0 * (1 - 2.3e-3 * dt + 2e-6 * dt * dt)
            r1 = 2 * rsil + 3 * rhigh
            vt = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
            n = n0 * (1 + 3e-4 * dt)
            current = n * vt * math.log(24) / r1 * (1 + supply_gain * (supply - 3.3))
            figures[f"lbot{s}_{i}"] = vgs - 0.00096 * dt + 2e-4 * (supply - 3.3)
            figures[f"current{s}_{i}"] = current
            if supply == 3.3:
                figures[f"rsil_{i}"] = rsil
                figures[f"rhigh_{i}"] = rhigh
                for tap in range(model.TAPS):
                    figures[f"tap{tap}_{i}"] = figures[f"lbot{s}_{i}"] + current * (100e3 + 500 * tap) * (1 + 1e-3 * dt)
    count = round(2 * model.OFFSET_SPAN / model.OFFSET_STEP) + 1
    for k in range(count):
        vinp = TARGET - model.OFFSET_SPAN + k * model.OFFSET_STEP
        figures[f"balance{k}"] = -7 * (vinp - TARGET - offset)
        for code in model.TRIM_CODES:
            threshold = offset - trim_lsb * (code - 64)
            figures[f"trim{code}_balance{k}"] = -7 * (vinp - TARGET - threshold)
    return figures


class FitParameters(unittest.TestCase):
    def test_known_part(self):
        params, taps = model.fit_parameters(block_figures(), UNITS, TARGET)
        self.assertAlmostEqual(params["n0"], 1.39, places=9)
        self.assertAlmostEqual(params["n_t1"], 3e-4, places=9)
        self.assertAlmostEqual(params["vgs_v"], 0.558, places=9)
        self.assertAlmostEqual(params["vgs_t1"], -0.00096, places=11)
        self.assertAlmostEqual(params["vgs_supply"], 2e-4, places=11)
        self.assertAlmostEqual(params["i_supply"], 0.01, delta=2e-4)
        self.assertAlmostEqual(params["cmp_offset_v"], 0.0004, places=9)
        self.assertAlmostEqual(params["cmp_trim_lsb_v"], 0.0002, places=9)
        self.assertEqual((params["r1_rsil_units"], params["r1_rhigh_units"]), (2, 3))
        self.assertAlmostEqual(taps[0][0], 100e3, delta=1e-3)
        self.assertAlmostEqual(taps[63][0], 100e3 + 500 * 63, delta=1e-3)
        self.assertAlmostEqual(taps[10][1], 1e-3, places=9)

    def test_offset_sign(self):
        params, _ = model.fit_parameters(block_figures(offset=-0.0007), UNITS, TARGET)
        self.assertAlmostEqual(params["cmp_offset_v"], -0.0007, places=9)

    def test_trim_step_either_size(self):
        small, _ = model.fit_parameters(block_figures(trim_lsb=0.00015), UNITS, TARGET)
        large, _ = model.fit_parameters(block_figures(trim_lsb=0.0003), UNITS, TARGET)
        self.assertAlmostEqual(small["cmp_trim_lsb_v"], 0.00015, places=9)
        self.assertAlmostEqual(large["cmp_trim_lsb_v"], 0.0003, places=9)

    def test_reversed_trim_fails(self):
        with self.assertRaises(ValueError):
            model.fit_parameters(block_figures(trim_lsb=-0.0002), UNITS, TARGET)

    def test_missing_trim_sweep_fails(self):
        figures = block_figures()
        del figures[f"trim{model.TRIM_CODES[1]}_balance5"]
        with self.assertRaises(ValueError):
            model.fit_parameters(figures, UNITS, TARGET)

    def test_missing_tap_fails(self):
        figures = block_figures()
        del figures["tap40_3"]
        with self.assertRaises(ValueError):
            model.fit_parameters(figures, UNITS, TARGET)

    def test_core_off_fails(self):
        figures = block_figures(vgs=0.05)
        with self.assertRaises(ValueError):
            model.fit_parameters(figures, UNITS, TARGET)


if __name__ == "__main__":
    unittest.main()


class Agreement(unittest.TestCase):
    def test_largest_difference_either_sign(self):
        self.assertAlmostEqual(model.largest_difference_mv([0.890, 0.900], [0.891, 0.8978]), 2.2, places=9)
        self.assertAlmostEqual(model.largest_difference_mv([0.891, 0.8978], [0.890, 0.900]), 2.2, places=9)

    def test_unpaired_fails(self):
        with self.assertRaises(ValueError):
            model.largest_difference_mv([0.89], [0.89, 0.9])
        with self.assertRaises(ValueError):
            model.largest_difference_mv([], [])


class Steps(unittest.TestCase):
    def test_known_steps_in_both_columns(self):
        flat = [1.0 * 1.004 ** c for c in range(32)]
        uneven = list(flat)
        uneven[20] = uneven[19] * 1.009
        uneven[21:] = [uneven[20] * 1.004 ** (c - 20) for c in range(21, 32)]
        for columns in ([flat, uneven], [uneven, flat]):
            largest, least = model.step_extremes_pct(columns)
            self.assertAlmostEqual(largest, 0.9, places=9)
            self.assertAlmostEqual(least, 0.4, places=9)

    def test_falling_step_is_negative(self):
        column = [1.0 + 0.004 * c for c in range(32)]
        column[5] = column[4] - 0.001
        self.assertLess(model.step_extremes_pct([column])[1], 0)

    def test_short_column_fails(self):
        with self.assertRaises(ValueError):
            model.step_extremes_pct([[1.0] * 31])
