#!/usr/bin/env python3
"""Project test run: unit tests, the whole sign-off run, the pending list."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def unit_tests():
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), pattern="test_*.py")
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    failed = len(result.failures) + len(result.errors)
    return result.testsRun - failed, failed


def signoff_run():
    print("\n== signoff run signoff/vref.toml", flush=True)
    run = subprocess.run(["signoff", "run", "signoff/vref.toml"], cwd=ROOT)
    return run.returncode == 0


def main():
    passed, failed = unit_tests()
    if signoff_run():
        passed += 1
    else:
        failed += 1
        print("signoff run failed")

    print("\n== signoff/pending")
    print((ROOT / "signoff/pending").read_text(), end="")

    print(f"\n{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
