"""Runs one ngspice deck of a command bench in the signoff run folder."""

import os
import re
import subprocess
from pathlib import Path

from trim_measure import read_figures

ROOT = Path.cwd()

HEADER = """{title}
.include {header}
.include {netlist}
.include {root}/circuits/vref_top.sp
.include {root}/benches/lib/parts.sp
.include {root}/benches/lib/target.sp
.include {root}/benches/lib/dut.sp
.include {root}/benches/lib/nodeset.sp
.include {root}/benches/lib/shunt.sp
"""


def deck_header(title):
    """Title line and includes: signoff's models and netlist, then the project's parts."""
    return HEADER.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                         netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)


def simulate_figures(bench, name, text):
    """Write and run deck NAME; return the figures it printed. Any ngspice error fails the bench."""
    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                         text=True, timeout=1200)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SystemExit(f"{bench}: simulation {name} failed, see {name}.log")
    return read_figures(run.stdout)
