import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ground_coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def capacitors(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cg")}


class GroundCouplingTest(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "coupled_netlist.spice").read_text()

    def test_coupling_counted_at_both_ends(self):
        caps = capacitors(ground_coupling.ground_coupling(self.netlist))
        self.assertAlmostEqual(caps["A"], 3.5e-15, delta=1e-20)
        self.assertAlmostEqual(caps["B"], 2.0e-15, delta=1e-20)

    def test_no_coupling_left(self):
        lumped = ground_coupling.ground_coupling(self.netlist)
        for line in lumped.splitlines():
            if line.startswith("C"):
                self.assertEqual(line.split()[2], "VSS")

    def test_devices_and_ports_kept(self):
        lumped = ground_coupling.ground_coupling(self.netlist)
        self.assertIn(".subckt pair A B VSS", lumped)
        self.assertIn("X0 A B VSS rhigh l=0.6u w=2u", lumped)
        self.assertIn(".ends pair", lumped)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            ground_coupling.ground_coupling(self.netlist.replace("1.5e-15", "1.5q"))

    def test_short_capacitor_line_fails(self):
        with self.assertRaises(ValueError):
            ground_coupling.ground_coupling(self.netlist.replace("C1 A B 1.5e-15", "C1 A B"))

    def test_cell_without_ground_fails(self):
        with self.assertRaises(ValueError):
            ground_coupling.ground_coupling(self.netlist.replace("A B VSS\n", "A B GROUND\n", 1))

    def test_missing_ends_fails(self):
        with self.assertRaises(ValueError):
            ground_coupling.ground_coupling(self.netlist.replace(".ends pair", ""))


if __name__ == "__main__":
    unittest.main()
