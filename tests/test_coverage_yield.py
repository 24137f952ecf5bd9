import random
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/dev"))
sys.path.insert(0, str(ROOT / "benches"))

import coverage_yield  # noqa: E402


class Sheets(unittest.TestCase):
    def test_known_spreads_and_corners(self):
        sheets = coverage_yield.read_sheets(CASES / "coverage_stat.lib", CASES / "coverage_corner.lib")
        self.assertAlmostEqual(sheets["rhigh"]["sigma"], 0.1, places=12)
        self.assertAlmostEqual(sheets["rsil"]["sigma"], 0.06, places=12)
        self.assertEqual(sheets["rhigh"]["nominal"], 1000)
        self.assertEqual((sheets["rhigh"]["low"], sheets["rhigh"]["high"]), (700, 1300))
        self.assertEqual((sheets["rsil"]["low"], sheets["rsil"]["high"]), (4.1, 5.9))

    def test_missing_draw_fails(self):
        with self.assertRaises(ValueError):
            coverage_yield.read_sheets(CASES / "coverage_stat_no_rsil.lib", CASES / "coverage_corner.lib")

    def test_missing_corner_fails(self):
        with self.assertRaises(ValueError):
            coverage_yield.read_sheets(CASES / "coverage_stat.lib", CASES / "coverage_corner_no_wcs.lib")

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            coverage_yield.read_sheets(CASES / "coverage_none.lib", CASES / "coverage_corner.lib")

    def test_grid_about_the_nominal(self):
        sheet = {"nominal": 1360.0, "sigma": 0.0833, "low": 1020.0, "high": 1700.0}
        self.assertEqual(coverage_yield.grid_values(sheet), [906.848, 1360.0, 1813.15])

    def test_draws_stay_inside_the_grid(self):
        sheet = {"nominal": 7.0, "sigma": 0.0467, "low": 6.02, "high": 7.98}
        rng = random.Random(5)
        low, _, high = coverage_yield.grid_values(sheet)
        values = [coverage_yield.draw_sheet(sheet, rng)[0] for _ in range(20000)]
        self.assertTrue(all(low <= value <= high for value in values))
        mean = sum(values) / len(values)
        spread = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
        self.assertAlmostEqual(spread / 7.0, 0.0467, delta=0.002)


class Interpolation(unittest.TestCase):
    XS = (906.848, 1360.0, 1813.15)
    YS = (5.6924, 7.0, 8.3076)

    def grid(self, law):
        return {(x, y): law(x, y) for x in self.XS for y in self.YS}

    def test_linear_set_recovered(self):
        def law(x, y):
            return [2.0 + 0.5 * x - 30.0 * y, 1e-3 * x, -4.0 * y + 7.0]
        result = coverage_yield.interpolate(self.grid(law), 1111.0, 6.3)
        for value, expected in zip(result, law(1111.0, 6.3)):
            self.assertAlmostEqual(value, expected, places=9)

    def test_quadratic_in_each_sheet_recovered(self):
        def law(x, y):
            return [1e-6 * x * x * y * y - 0.3 * x * y + y * y]
        self.assertAlmostEqual(coverage_yield.interpolate(self.grid(law), 1700.0, 6.02)[0],
                               law(1700.0, 6.02)[0], places=8)

    def test_grid_point_returned_exactly(self):
        grid = self.grid(lambda x, y: [x * y, x - y])
        self.assertEqual(coverage_yield.interpolate(grid, 1360.0, 8.3076), [1360.0 * 8.3076, 1360.0 - 8.3076])

    def test_point_outside_fails(self):
        grid = self.grid(lambda x, y: [x + y])
        for x, y in ((1900.0, 7.0), (1360.0, 5.0), (900.0, 8.4)):
            with self.assertRaises(ValueError):
                coverage_yield.interpolate(grid, x, y)

    def test_incomplete_grid_fails(self):
        grid = self.grid(lambda x, y: [x + y])
        del grid[(1360.0, 7.0)]
        with self.assertRaises(ValueError):
            coverage_yield.interpolate(grid, 1200.0, 7.0)


class Statistics(unittest.TestCase):
    def test_known_list_in_both_orders(self):
        values = [float(v) for v in range(1, 101)]
        for order in (values, values[::-1]):
            result = coverage_yield.statistics(order)
            self.assertEqual(result["parts"], 100)
            self.assertAlmostEqual(result["mean"], 50.5, places=12)
            self.assertAlmostEqual(result["sigma"], 29.011491975882016, places=9)
            self.assertEqual(result["p99"], 99.0)
            self.assertEqual(result["largest"], 100.0)
            self.assertEqual(result["within"], 3)

    def test_largest_first_or_last(self):
        for order in ([2.5, 0.9, 1.1], [0.9, 1.1, 2.5]):
            result = coverage_yield.statistics(order)
            self.assertEqual(result["largest"], 2.5)
            self.assertEqual(result["p99"], 2.5)
            self.assertEqual(result["within"], 3)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            coverage_yield.statistics([])

    def test_table_round_trip_and_summary(self):
        rows = coverage_yield.read_table(CASES / "coverage_parts.csv")
        self.assertEqual(len(rows), 4)
        result = coverage_yield.summary(rows)
        self.assertEqual(result["range"], 1)
        self.assertEqual(result["accuracy"]["parts"], 3)
        self.assertAlmostEqual(result["accuracy"]["largest"], 3.4)
        self.assertEqual(result["lost"], 2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parts.csv"
            coverage_yield.write_table(path, rows)
            self.assertEqual(coverage_yield.read_table(path), rows)

    def test_trim_error_largest_magnitude_without_range_parts(self):
        rows = coverage_yield.read_table(CASES / "coverage_parts.csv")
        self.assertAlmostEqual(coverage_yield.summary(rows)["trim_error"], 0.1685, places=9)
        self.assertAlmostEqual(coverage_yield.summary(rows[::-1])["trim_error"], 0.1685, places=9)

    def test_only_range_parts(self):
        rows = [row for row in coverage_yield.read_table(CASES / "coverage_parts.csv") if row["range"]]
        result = coverage_yield.summary(rows)
        self.assertIsNone(result["accuracy"])
        self.assertEqual(result["lost"], 1)

    def test_empty_or_garbled_table_fails(self):
        for name in ("coverage_parts_empty.csv", "coverage_parts_garbled.csv", "coverage_parts_short.csv",
                     "coverage_none.csv", "coverage_stat.lib"):
            with self.assertRaises(ValueError, msg=name):
                coverage_yield.read_table(CASES / name)


class Parameters(unittest.TestCase):
    def test_fit_with_trim_step(self):
        scalars, taps = coverage_yield.load_parameters(CASES / "coverage_params.txt")
        self.assertEqual(len(scalars), 20)
        self.assertEqual(sorted(taps), list(range(64)))
        self.assertEqual(taps[40], [97730.12687, 0.0002954001185, 1.23446749e-06])
        self.assertEqual(scalars["r1_rhigh_units"], 21)
        self.assertFalse(coverage_yield.complete(scalars))
        self.assertEqual(scalars["cmp_trim_lsb_v"], 0.00021)

    def test_fit_without_trim_step_takes_the_fallback(self):
        scalars, _ = coverage_yield.load_parameters(CASES / "coverage_params_no_trim.txt")
        self.assertNotIn("cmp_trim_lsb_v", scalars)
        self.assertTrue(coverage_yield.complete(scalars))
        self.assertEqual(scalars["cmp_trim_lsb_v"], 0.15e-3)

    def test_missing_or_garbled_file_fails(self):
        for name in ("coverage_params_garbled.txt", "coverage_none.txt", "coverage_parts.csv"):
            with self.assertRaises(ValueError, msg=name):
                coverage_yield.load_parameters(CASES / name)

    def test_repeated_or_missing_rows_fail(self):
        lines = (CASES / "coverage_params.txt").read_text().splitlines()
        variants = {"repeated scalar": lines + ["n0 1.4"], "repeated tap": lines + [lines[61]],
                    "missing tap": [line for line in lines if not line.startswith("tap 63 ")],
                    "missing scalar": [line for line in lines if not line.startswith("vgs_t2 ")],
                    "unknown scalar": lines + ["gain 3"], "not finite": lines[:5] + ["i_supply nan"] + lines[6:]}
        with tempfile.TemporaryDirectory() as folder:
            for name, text in variants.items():
                path = Path(folder) / "params.txt"
                path.write_text("\n".join(text) + "\n")
                with self.assertRaises(ValueError, msg=name):
                    coverage_yield.load_parameters(path)

    def test_model_names(self):
        self.assertEqual(coverage_yield.MODEL_SCALARS[0], "t0_c")
        self.assertEqual(coverage_yield.MODEL_SCALARS[-1], "cmp_trim_lsb_v")
        self.assertEqual(len(coverage_yield.MODEL_SCALARS), 20)
        with self.assertRaises(ValueError):
            coverage_yield.model_scalars(CASES / "coverage_stat.lib")


class SheetOverride(unittest.TestCase):
    def test_unit_following_its_sheet(self):
        # fitted rhigh units at tt, 611.25 Ohm at 1360, 478.44 at 1020 and 744.06 at 1700 (end resistance included)
        self.assertTrue(coverage_yield.sheet_follows(1020.0, 1360.0, 478.44, 611.25))
        self.assertTrue(coverage_yield.sheet_follows(1700.0, 1360.0, 744.06, 611.25))
        self.assertTrue(coverage_yield.sheet_follows(7.0, 7.0, 1381.55, 1381.549))

    def test_unit_ignoring_its_sheet(self):
        for fitted in (611.25, 744.06, 611.25 * 0.5):
            self.assertFalse(coverage_yield.sheet_follows(1020.0, 1360.0, fitted, 611.25), msg=fitted)
        self.assertFalse(coverage_yield.sheet_follows(7.0, 7.0, 1400.0, 1381.55))

    def test_check_over_the_fits(self):
        sheets = {"rhigh": {"nominal": 1360.0}, "rsil": {"nominal": 7.0}}
        base = ({"rhigh_ohm": 600.0, "rsil_ohm": 1400.0}, {})
        moved = ({"rhigh_ohm": 480.0, "rsil_ohm": 1596.0}, {})
        coverage_yield.check_sheets({("tt", 1360.0, 7.0): base, ("tt", 1020.0, 7.98): moved}, sheets)
        stuck = ({"rhigh_ohm": 600.0, "rsil_ohm": 1596.0}, {})
        with self.assertRaises(ValueError):
            coverage_yield.check_sheets({("tt", 1360.0, 7.0): base, ("tt", 1020.0, 7.98): stuck}, sheets)
        with self.assertRaises(ValueError):
            coverage_yield.check_sheets({("tt", 1020.0, 7.98): moved}, sheets)


class Worst(unittest.TestCase):
    def test_largest_per_corner_in_both_orders(self):
        cases = [{"corner": "tt", "error": 0.12}, {"corner": "tt", "error": 0.31},
                 {"corner": "fast_hot", "error": -0.5}, {"corner": "fast_hot", "error": 0.02}]
        for order in (cases, cases[::-1]):
            self.assertEqual(coverage_yield.worst_by_corner(order, "error"), {"tt": 0.31, "fast_hot": 0.02})

    def test_not_finite_fails(self):
        with self.assertRaises(ValueError):
            coverage_yield.worst_by_corner([{"corner": "tt", "error": float("nan")}], "error")


class Part(unittest.TestCase):
    def output(self, trimmed, sweep):
        return (f"code = 12\nrange = 0\noffset = 61\nvref_trimmed = {trimmed}\n"
                + "".join(f"vref{k} = {value}\n" for k, value in enumerate(sweep)))

    def run_part(self, text, target=0.89):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "part.txt"
            path.write_text("")
            with mock.patch.object(coverage_yield.icarus, "simulate", return_value=text):
                result = coverage_yield.simulate_part((path, target))
            self.assertFalse(path.exists())
        return result

    def test_known_part(self):
        sweep = [0.9] * 36
        sweep[7], sweep[30] = 0.891, 0.9135
        result = self.run_part(self.output(0.9, sweep))
        self.assertEqual((result["code"], result["range"], result["offset"]), (12, 0, 61))
        self.assertAlmostEqual(result["trim_error_pct"], 100 * 0.01 / 0.89, places=9)
        self.assertAlmostEqual(result["deviation_pct"], 1.5, places=9)
        low = self.run_part(self.output(0.88, [0.88] * 36))
        self.assertAlmostEqual(low["trim_error_pct"], -100 * 0.01 / 0.89, places=9)
        self.assertEqual(low["deviation_pct"], 0.0)

    def test_short_or_garbled_output_fails(self):
        for text in (self.output(0.9, [0.9] * 35), self.output(0.9, [0.9] * 36).replace("range = 0", "range = x"),
                     self.output("nan", [0.9] * 36), ""):
            with self.assertRaises((ValueError, KeyError)):
                self.run_part(text)


class Fits(unittest.TestCase):
    def test_missing_or_failed_fit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fits = Path(folder)
            with mock.patch.object(coverage_yield, "FITS", fits):
                with self.assertRaises(ValueError):
                    coverage_yield.load_fit("tt", 1360.0, 7.0)
                (fits / "tt_1360_7.log").write_text("signoff sim ...\nsignoff exit 1\n")
                with self.assertRaises(ValueError):
                    coverage_yield.load_fit("tt", 1360.0, 7.0)
                (fits / "tt_1360_7.log").write_text("signoff sim ...\nsignoff exit 0\n")
                with self.assertRaises(ValueError):
                    coverage_yield.load_fit("tt", 1360.0, 7.0)

    def test_one_fit_loaded(self):
        with tempfile.TemporaryDirectory() as folder:
            fits = Path(folder)
            run = fits / "tt_1360_7/spec/fit/tt_rsh_rhigh_1360.0_rsh_rsil_7.0"
            run.mkdir(parents=True)
            (fits / "tt_1360_7.log").write_text("signoff exit 0\n")
            (run / "model_params.txt").write_text((CASES / "coverage_params.txt").read_text())
            (run / "cells.spice").write_text("* vref_ladder, extracted by the project\n"
                                             "* vref_core, extracted by the project\n")
            with mock.patch.object(coverage_yield, "FITS", fits):
                scalars, taps, cells = coverage_yield.load_fit("tt", 1360.0, 7.0)
                self.assertEqual(cells, ("vref_core", "vref_ladder"))
                self.assertEqual(scalars["cmp_trim_lsb_v"], 0.00021)
                second = fits / "tt_1360_7/spec/fit/tt_other"
                second.mkdir()
                (second / "model_params.txt").write_text("")
                with self.assertRaises(ValueError):
                    coverage_yield.load_fit("tt", 1360.0, 7.0)

    def test_missing_mismatch_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(coverage_yield, "WORK", Path(folder)), \
                    mock.patch.object(coverage_yield, "MISMATCH", Path(folder) / "mismatch"):
                with self.assertRaises(ValueError):
                    coverage_yield.load_mismatch()


if __name__ == "__main__":
    unittest.main()
