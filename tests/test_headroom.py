import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import headroom  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class DeviceListTest(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "headroom_netlist.sp").read_text()

    def test_core_and_preamplifier(self):
        paths = [device[0] for device in headroom.judged_devices(self.netlist)]
        self.assertEqual(paths, ["xcore.XM1", "xcore.XM4", "xcomparator.XMT1", "xcomparator.XM1",
                                 "xcomparator.XM2", "xcomparator.XMOF", "xcomparator.XMO0",
                                 "xcomparator.XMO1", "xcomparator.XMO2", "xcomparator.XMO3",
                                 "xcomparator.XMO4", "xcomparator.XMO5", "xcomparator.XMO6",
                                 "xcomparator.XMC1", "xcomparator.XMC2"])

    def test_trim_unit_on_continuation_line(self):
        unit = [device for device in headroom.judged_devices(self.netlist)
                if device[0] == "xcomparator.XMO6"]
        self.assertEqual(unit[0][1:], ("XO6", "PG", "TS", "sg13_hv_pmos"))

    def test_continuation_line_and_terminals(self):
        m4 = headroom.judged_devices(self.netlist)[1]
        self.assertEqual(m4[1:], ("D4", "G4", "A", "sg13_hv_nmos"))

    def test_missing_block_fails(self):
        core_only = self.netlist[:self.netlist.index(".subckt vref_comparator")]
        with self.assertRaises(ValueError):
            headroom.judged_devices(core_only)

    def test_missing_preamplifier_device_fails(self):
        with self.assertRaises(ValueError):
            headroom.judged_devices(self.netlist.replace("XMC2 AN", "* XMC2 AN"))


class MarginTest(unittest.TestCase):
    JUDGED = [("xcore.XM1", "S1", "PG", "VDD", "sg13_hv_pmos"),
              ("xcomparator.XM2", "DN", "INN", "SN", "sg13_hv_pmos")]

    def figures(self, low, high):
        return {"t0_enable_v": 2.97, "t62_enable_v": 2.97, "t0_vref_v": 0.83, "t62_vref_v": 0.95,
                "t0_h0": 0.20, "t0_h1": low, "t62_h0": 0.20, "t62_h1": high}

    def test_least_margin_in_mv(self):
        found = headroom.margins(self.JUDGED, self.figures(0.046, 0.300), (0, 62), 2.97)
        self.assertAlmostEqual(found[0][0], 46.0)
        self.assertEqual(found[0][1:3], (0, "xcomparator.XM2"))

    def test_worst_found_in_either_tap(self):
        first = headroom.margins(self.JUDGED, self.figures(0.046, 0.120), (0, 62), 2.97)[0]
        second = headroom.margins(self.JUDGED, self.figures(0.120, 0.046), (0, 62), 2.97)[0]
        self.assertEqual((first[0], first[1]), (46.0, 0))
        self.assertEqual((second[0], second[1]), (46.0, 62))

    def test_negative_margin_kept(self):
        found = headroom.margins(self.JUDGED, self.figures(-0.010, 0.300), (0, 62), 2.97)
        self.assertAlmostEqual(found[0][0], -10.0)

    def test_missing_margin_fails(self):
        figures = self.figures(0.046, 0.300)
        del figures["t62_h1"]
        with self.assertRaises(ValueError):
            headroom.margins(self.JUDGED, figures, (0, 62), 2.97)

    def test_taps_not_selected_fails(self):
        figures = self.figures(0.046, 0.300)
        figures["t62_vref_v"] = figures["t0_vref_v"]
        with self.assertRaises(ValueError):
            headroom.margins(self.JUDGED, figures, (0, 62), 2.97)

    def test_comparator_off_fails(self):
        figures = self.figures(0.046, 0.300)
        figures["t0_enable_v"] = 0.0
        with self.assertRaises(ValueError):
            headroom.margins(self.JUDGED, figures, (0, 62), 2.97)


if __name__ == "__main__":
    unittest.main()
