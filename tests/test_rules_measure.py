import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from rules_measure import (ACTIV, METALS, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK,  # noqa: E402
                           measure_gds, read_gds)


def draw(path, shapes, top="top"):
    """GDS of boxes given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left, bottom, right, top)]


N_PLUS = (ACTIV, 0, 0, 1, 1)


class Drawn(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.count = 0

    def gds(self, shapes, top="top"):
        self.count += 1
        return draw(Path(self.folder.name) / f"case{self.count}.gds", shapes, top)

    def lu_b(self, shapes):
        return measure_gds(self.gds(shapes), "top")["lu_b"]

    def wide_space(self, shapes):
        return measure_gds(self.gds(shapes), "top")["wide_space"]


# LU.b

class LatchupReach(Drawn):
    def test_tie_within_reach(self):
        self.assertEqual(self.lu_b([N_PLUS, *tie(19.9, -1, 21, 2)]), [])
        self.assertEqual(self.lu_b([N_PLUS, *tie(20, -1, 21, 2)]), [])

    def test_tie_beyond_reach(self):
        # only the 0.1 um strip at the far side of the N+ is out of reach
        found = self.lu_b([N_PLUS, *tie(20.1, -1, 21, 2)])
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0].area, 0.1, places=6)
        for value, expected in zip(found[0].box, (0, 0, 0.1, 1)):
            self.assertAlmostEqual(value, expected, places=6)

    def test_diagonal_reach(self):
        # tie corner at 19.900 um, then 20.100 um, from the N+ corner at the origin
        self.assertEqual(self.lu_b([N_PLUS, *tie(14.071, 14.071, 16, 16)]), [])
        found = self.lu_b([N_PLUS, *tie(14.213, 14.213, 16, 16)])
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0].box[:2], (0, 0))
        # corner of the square cut off by the 20 um circle
        self.assertAlmostEqual(found[0].area, 0.01006, delta=0.0002)

    def test_inside_a_tie_ring(self):
        # the N+ centre lies 19.9 um, then 20.1 um, from the inner edge of the ring
        def ring(half):
            low, high = 0.5 - half, 0.5 + half
            return [*tie(low - 3, low - 3, high + 3, low), *tie(low - 3, high, high + 3, high + 3),
                    *tie(low - 3, low, low, high), *tie(high, low, high + 3, high)]

        self.assertEqual(self.lu_b([N_PLUS, *ring(19.9)]), [])
        found = self.lu_b([N_PLUS, *ring(20.1)])
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0].area, 0.04, places=4)

    def test_no_tie(self):
        found = self.lu_b([N_PLUS])
        self.assertEqual([violation.area for violation in found], [1.0])

    def test_tie_in_subcell(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        child = layout.create_cell("tap")
        for layer in (ACTIV, PSD):
            child.shapes(layout.layer(*layer)).insert(db.DBox(0, -1, 1, 2))
        top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(19.9, 0)))
        path = Path(self.folder.name) / "hierarchy.gds"
        layout.write(str(path))
        self.assertEqual(measure_gds(path, "top")["lu_b"], [])


class LatchupLayers(Drawn):
    def test_tie_in_nwell_does_not_count(self):
        found = self.lu_b([N_PLUS, *tie(19.9, -1, 21, 2), (NWELL, 19, -2, 22, 3)])
        self.assertEqual([violation.area for violation in found], [1.0])

    def test_tie_under_pwell_block_does_not_count(self):
        found = self.lu_b([N_PLUS, *tie(19.9, -1, 21, 2), (PWELL_BLOCK, 19, -2, 22, 3)])
        self.assertEqual([violation.area for violation in found], [1.0])

    def test_n_plus_in_nwell_is_not_checked(self):
        self.assertEqual(self.lu_b([N_PLUS, (NWELL, -1, -1, 2, 2)]), [])

    def test_blocked_and_p_plus_active_are_not_n_plus(self):
        self.assertEqual(self.lu_b([N_PLUS, (NSD_BLOCK, -1, -1, 2, 2)]), [])
        self.assertEqual(self.lu_b([N_PLUS, (PSD, -1, -1, 2, 2), (NWELL, 30, 30, 31, 31)]), [])


class LatchupBothOrders(Drawn):
    def test_unequal_areas(self):
        small = (ACTIV, 30, 0, 31, 1)
        large = (ACTIV, 0, 30, 2, 33)
        for shapes in ([small, large], [large, small]):
            found = self.lu_b([*tie(0, 0, 1, 1), *shapes])
            self.assertEqual(sorted(violation.area for violation in found), [1.0, 6.0])
            self.assertEqual(sorted(violation.box for violation in found),
                             [(0, 30, 2, 33), (30, 0, 31, 1)])


# WIDE-METAL SPACE

# rule, layer, width limit, space limit, run limit, wide line used, neighbour width
SPACE_CASES = (
    ("M1.e", "Metal1", 0.3, 0.22, 1.0, 0.5, 0.16),
    ("M1.f", "Metal1", 10.0, 0.6, 10.0, 10.5, 0.5),
    *(("Mn.e", layer, 0.39, 0.24, 1.0, 0.5, 0.2)
      for layer in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *(("Mn.f", layer, 10.0, 0.6, 10.0, 10.5, 0.5)
      for layer in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 6.0, 2.0),
)


def pair(layer, width, space, run, neighbour):
    """Wide line on the left, neighbour centred beside it over the run."""
    return [(METALS[layer], 0, 0, width, run + 4),
            (METALS[layer], width + space, 2, width + space + neighbour, 2 + run)]


class WideSpace(Drawn):
    def check_one(self, found, rule, layer, space, run):
        self.assertEqual(len(found), 1)
        self.assertEqual((found[0].rule, found[0].layer), (rule, layer))
        self.assertAlmostEqual(found[0].space, space, places=6)
        self.assertAlmostEqual(found[0].run, run, places=6)

    def test_space_limits(self):
        for rule, layer, _, space, run, width, neighbour in SPACE_CASES:
            with self.subTest(rule=rule, layer=layer):
                found = self.wide_space(pair(layer, width, space - 0.001, run + 2, neighbour))
                self.check_one(found, rule, layer, space - 0.001, run + 2)
                for clear in (space, space + 0.001):
                    self.assertEqual(self.wide_space(pair(layer, width, clear, run + 2,
                                                          neighbour)), [])

    def test_run_limits(self):
        for rule, layer, _, space, run, width, neighbour in SPACE_CASES:
            with self.subTest(rule=rule, layer=layer):
                for short in (run - 0.01, run):
                    self.assertEqual(self.wide_space(pair(layer, width, space - 0.01, short,
                                                          neighbour)), [])
                found = self.wide_space(pair(layer, width, space - 0.01, run + 0.01, neighbour))
                self.check_one(found, rule, layer, space - 0.01, run + 0.01)

    def test_width_limits(self):
        for rule, layer, limit, space, run, _, neighbour in SPACE_CASES:
            with self.subTest(rule=rule, layer=layer):
                for narrow in (limit - 0.01, limit):
                    self.assertEqual(self.wide_space(pair(layer, narrow, space - 0.01, run + 2,
                                                          neighbour)), [])
                found = self.wide_space(pair(layer, limit + 0.01, space - 0.01, run + 2,
                                             neighbour))
                self.check_one(found, rule, layer, space - 0.01, run + 2)

    def test_gap_between_two_wide_lines_counts_once(self):
        found = self.wide_space(pair("Metal1", 0.5, 0.2, 3, 0.5))
        self.check_one(found, "M1.e", "Metal1", 0.2, 3)

    def test_unequal_gaps_in_both_orders(self):
        metal = METALS["Metal2"]
        wide = (metal, 0, 0, 0.5, 8)
        narrow_gap = (metal, 0.6, 1, 0.8, 3)      # 0.1 um over 2 um
        wide_gap = (metal, -0.4, 2, -0.2, 7)      # 0.2 um over 5 um
        for shapes in ([wide, narrow_gap, wide_gap], [wide_gap, narrow_gap, wide]):
            found = self.wide_space(shapes)
            figures = sorted((round(item.space, 6), round(item.run, 6)) for item in found)
            self.assertEqual(figures, [(0.1, 2.0), (0.2, 5.0)])


# KIT LAYER MAP

class KitLayers(unittest.TestCase):
    def test_layers_match_the_kit(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            self.fail("PDK_ROOT is not set")
        text = (Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").read_text()
        kit = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(
            r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)}
        expected = {"Activ.drawing": ACTIV, "pSD.drawing": PSD, "nSD.block": NSD_BLOCK,
                    "NWell.drawing": NWELL, "PWell.block": PWELL_BLOCK}
        expected.update({f"{name}.drawing": layer for name, layer in METALS.items()})
        for name, layer in expected.items():
            self.assertEqual(kit.get(name), layer, name)


# READING

class Reading(Drawn):
    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            measure_gds(Path(self.folder.name) / "absent.gds", "top")

    def test_empty_file_fails(self):
        path = Path(self.folder.name) / "empty.gds"
        path.write_bytes(b"")
        with self.assertRaises(ValueError):
            measure_gds(path, "top")

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(bytes(range(256)) * 8)
        with self.assertRaises(ValueError):
            measure_gds(path, "top")

    def test_truncated_file_fails(self):
        path = self.gds([N_PLUS, *tie(5, 0, 6, 1)])
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
        with self.assertRaises(ValueError):
            measure_gds(path, "top")

    def test_missing_top_cell_fails(self):
        with self.assertRaises(ValueError):
            measure_gds(self.gds([N_PLUS]), "vref_core")

    def test_empty_cell_fails(self):
        with self.assertRaises(ValueError):
            read_gds(self.gds([]), "top")


# BENCH

class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.layouts = Path(self.folder.name) / "build/layout"
        self.layouts.mkdir(parents=True)

    def run_bench(self):
        return subprocess.run([sys.executable, str(ROOT / "benches/rules.py")],
                              cwd=self.folder.name, capture_output=True, text=True, timeout=120)

    def test_figures(self):
        draw(self.layouts / "vref_core.gds", [N_PLUS], "vref_core")
        draw(self.layouts / "vref_ladder.gds",
             [*tie(0, 0, 1, 1), (ACTIV, 2, 0, 3, 1), *pair("Metal1", 0.5, 0.2, 3, 0.16),
              *pair("Metal2", 0.5, 0.2, 3, 0.16)], "vref_ladder")
        run = self.run_bench()
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
        self.assertEqual(figures, {
            "lu_b_violations": "1", "wide_space_violations": "2",
            "vref_core_lu_b_violations": "1", "vref_core_wide_space_violations": "0",
            "vref_ladder_lu_b_violations": "0", "vref_ladder_wide_space_violations": "2"})

    def test_missing_layout_fails(self):
        draw(self.layouts / "vref_core.gds", [N_PLUS], "vref_core")
        run = self.run_bench()
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("vref_ladder.gds", run.stdout)
        self.assertNotIn("violations =", run.stdout)

    def test_garbled_layout_fails(self):
        draw(self.layouts / "vref_core.gds", [N_PLUS], "vref_core")
        (self.layouts / "vref_ladder.gds").write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
        run = self.run_bench()
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("vref_ladder.gds", run.stdout)


if __name__ == "__main__":
    unittest.main()
