#!/usr/bin/env python3
"""Logic bench: Icarus runs the trim logic against the real-number model."""

import argparse
import os
import re
import sys
from pathlib import Path

import icarus

ROOT = Path.cwd()
BENCH = "benches/logic/logic_tb.sv"
RTL = "rtl/vref_trim.sv"
MODEL = "model/vref_model.sv"
PARAMS = "tests/cases/model_params_tt.txt"

CASE = re.compile(r"^(PASS|FAIL) ([A-Za-z0-9_]+): \S.*$")
COUNT = re.compile(r"^(cases|failures) = (\d+)$")


def read_results(text):
    """Cases and failed cases of the testbench's output; any other line is an error."""
    cases = failures = 0
    summary = {}
    for line in text.splitlines():
        case = CASE.match(line)
        count = COUNT.match(line)
        if case:
            if summary:
                raise ValueError(f"case after the summary: {line!r}")
            cases += 1
            failures += case.group(1) == "FAIL"
        elif count:
            if count.group(1) in summary:
                raise ValueError(f"second summary line: {line!r}")
            summary[count.group(1)] = int(count.group(2))
        else:
            raise ValueError(f"unparsed line: {line!r}")
    if set(summary) != {"cases", "failures"}:
        raise ValueError("no summary: the testbench did not finish")
    if summary["cases"] != cases or summary["failures"] != failures:
        raise ValueError(f"summary of {summary['cases']} cases and {summary['failures']} failures "
                         f"against {cases} and {failures} listed")
    if cases == 0:
        raise ValueError("no cases")
    return cases, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help="trim logic source")
    parser.add_argument("--params", default=PARAMS, help="model parameter file")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = (ROOT / args.params).resolve()
    if not params.is_file():
        sys.exit(f"logic: no model parameter file {args.params}")

    # BUILD
    image = work / "logic_tb.vvp"
    icarus.build("logic", image, (BENCH, args.rtl, MODEL))

    # RUN
    output = icarus.simulate("logic", image, [f"+vref_params={params}"], log=work / "logic.log")
    try:
        cases, failures = read_results(output)
    except ValueError as error:
        sys.exit(f"logic: {error}")

    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
