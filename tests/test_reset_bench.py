import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/vref_trim.sv", "benches/reset.py", "benches/icarus.py", "benches/logic/reset_tb.sv"]
UNRESET = "tests/faults/reset_done_unreset.patch"


def run_reset(patch=None, leave_out=None):
    """The reset bench on a copy of the logic; its exit code and unknown_outputs."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for name in FILES:
            if name == leave_out:
                continue
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, copy / name)
        if patch:
            subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(ROOT / patch)], check=True)
        run = subprocess.run([sys.executable, "benches/reset.py"], cwd=copy, capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=str(copy / "work")), timeout=300)
    match = re.fullmatch(r"unknown_outputs = (\d+)\n", run.stdout)
    return run.returncode, int(match.group(1)) if match else None


class ResetBench(unittest.TestCase):
    def test_logic_as_built_has_no_unknown_output(self):
        self.assertEqual(run_reset(), (0, 0))

    def test_register_without_reset_is_caught(self):
        code, unknown = run_reset(UNRESET)
        self.assertEqual(code, 0)
        self.assertGreater(unknown, 0)

    def test_missing_logic_fails(self):
        code, unknown = run_reset(leave_out="rtl/vref_trim.sv")
        self.assertNotEqual(code, 0)
        self.assertIsNone(unknown)


if __name__ == "__main__":
    unittest.main()
