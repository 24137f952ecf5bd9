"""Builds and runs the Icarus testbenches of the command benches."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
TROUBLE = re.compile(r"FATAL|ERROR|error")


def build(bench, image, sources):
    """Compile SOURCES (from the project's root, or absolute) into IMAGE; a failure ends the bench."""
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"{bench}: iverilog failed\n{run.stdout}{run.stderr}")


def simulate(bench, image, plusargs=(), timeout=300, log=None):
    """Standard output of IMAGE under vvp.

    vvp reports its own run-time errors on standard error and still exits 0,
    so any text there ends the bench, as do a non-zero exit, a FATAL or ERROR
    line and a time-out.
    """
    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"{bench}: the testbench ran past {timeout} s")
    if log is not None:
        log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip() or TROUBLE.search(run.stdout):
        sys.exit(f"{bench}: the testbench stopped (exit {run.returncode})\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout
