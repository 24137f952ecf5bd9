#!/usr/bin/env python3
"""Reset bench: Icarus runs the trim logic from unknown registers through a reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SOURCES = ["benches/logic/reset_tb.sv", "rtl/vref_trim.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"reset: iverilog failed\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    counts = dict(re.findall(r"^(checks|unknown_outputs) = (\d+)$", run.stdout, re.M))
    if run.returncode != 0 or set(counts) != {"checks", "unknown_outputs"} or int(counts["checks"]) == 0:
        sys.exit(f"reset: the bench did not finish\n{run.stdout}{run.stderr}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main()
