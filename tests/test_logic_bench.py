import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
read_results = logic_bench.read_results


def output(name):
    return (CASES / name).read_text()


class ReadResults(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(read_results(output("logic_output_good.txt")), (3, 0))

    def test_fail_lines_counted(self):
        self.assertEqual(read_results(output("logic_output_fail.txt")), (4, 2))

    def test_missing_summary_fails(self):
        with self.assertRaises(ValueError):
            read_results(output("logic_output_no_summary.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            read_results(output("logic_output_garbled.txt"))

    def test_summary_against_listed_cases_fails(self):
        with self.assertRaises(ValueError):
            read_results(output("logic_output_miscount.txt"))

    def test_empty_output_fails(self):
        with self.assertRaises(ValueError):
            read_results("")

    def test_simulator_stop_fails(self):
        lines = output("logic_output_good.txt").splitlines(True)
        text = "".join(lines[:2] + ["FATAL: logic_tb.sv:489: logic_tb: time limit\n"] + lines[2:])
        with self.assertRaises(ValueError):
            read_results(text)

    def test_case_after_summary_fails(self):
        text = output("logic_output_good.txt") + output("logic_output_fail.txt").splitlines(True)[1]
        with self.assertRaises(ValueError):
            read_results(text)


if __name__ == "__main__":
    unittest.main()
