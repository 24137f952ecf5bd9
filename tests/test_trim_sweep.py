import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

# R1 with a TC of 1% a degree over R2: VREF = 2.97 V * R2 / (R1 + R2), so
# 2.2331 V at -40 C and 0.99664 V at 125 C on the first supply of the sweep.
DECK = """sweep test deck
Vtap tap 0 0
Vdd vdd 0 1
R1 vdd vref 1k tc1=0.01
R2 vref 0 1k
.control
{body}
.endc
.end
"""


def printed(corner_celsius):
    body = trim.sweep_body(3, "c", corner_celsius)
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / "sweep.sp"
        deck.write_text(DECK.format(body=body))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in re.findall(r"^(c\d_\d+) = (\S+)", run.stdout, re.M)}


class SweepOrder(unittest.TestCase):
    def test_cold_corner_sweeps_up(self):
        body = trim.sweep_body(3, "c", -40)
        self.assertIn("dc temp -40 125 15", body)

    def test_hot_corner_sweeps_down(self):
        body = trim.sweep_body(3, "c", 125)
        self.assertIn("dc temp 125 -40 -15", body)

    def test_printed_from_cold_either_way(self):
        for corner in (-40, 125):
            figures = printed(corner)
            self.assertAlmostEqual(figures["c0_0"], 2.97 * 1000 / 1330, delta=1e-4, msg=corner)
            self.assertAlmostEqual(figures["c0_11"], 2.97 * 1000 / 2980, delta=1e-4, msg=corner)
            self.assertEqual(len([name for name in figures if name.startswith("c0_")]), 12)


if __name__ == "__main__":
    unittest.main()
