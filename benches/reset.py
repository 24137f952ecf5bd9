#!/usr/bin/env python3
"""Reset bench: Icarus runs the trim logic from unknown registers through a reset."""

import os
import re
import sys
from pathlib import Path

import icarus

SOURCES = ["benches/logic/reset_tb.sv", "rtl/vref_trim.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    icarus.build("reset", image, SOURCES)
    output = icarus.simulate("reset", image, log=work / "reset.log")
    counts = dict(re.findall(r"^(checks|unknown_outputs) = (\d+)$", output, re.M))
    if set(counts) != {"checks", "unknown_outputs"} or int(counts["checks"]) == 0:
        sys.exit(f"reset: the bench did not finish\n{output}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main()
