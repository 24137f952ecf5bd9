#!/usr/bin/env python3
"""Project test run: unit tests, a whole sign-off run of each configuration, the pending list."""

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


def configurations():
    """Every sign-off configuration in signoff/; the limits and corners are their includes."""
    return sorted(path for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml") and path.name != "corners.toml")


def signoff_run(config):
    name = config.relative_to(ROOT)
    print(f"\n== signoff run {name}", flush=True)
    run = subprocess.run(["signoff", "run", str(name)], cwd=ROOT)
    return run.returncode == 0


def main():
    passed, failed = unit_tests()
    for config in configurations():
        if signoff_run(config):
            passed += 1
        else:
            failed += 1
            print(f"signoff run {config.name} failed")

    print("\n== signoff/pending")
    print((ROOT / "signoff/pending").read_text(), end="")

    print(f"\n{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
