#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules_measure import LatchupViolation, measure_gds  # noqa: E402

LAYOUTS = Path("build/layout")
CELLS = ("vref_core", "vref_ladder")
RULES = ("lu_b", "wide_space")


def describe(cell, violation):
    left, bottom, right, top = violation.box
    place = f"({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um"
    if isinstance(violation, LatchupViolation):
        return f"{cell}: LU.b N+ out of reach at {place}, {violation.area:.4f} um2"
    return (f"{cell}: {violation.rule} on {violation.layer} at {place}, "
            f"space {violation.space:.3f} um over {violation.run:.3f} um")


def main():
    counts = {}
    for cell in CELLS:
        try:
            found = measure_gds(LAYOUTS / f"{cell}.gds", cell)
        except (OSError, ValueError) as error:
            print(f"rules: {error}")
            return 1
        for rule in RULES:
            counts[cell, rule] = len(found[rule])
            for violation in found[rule]:
                print(describe(cell, violation), file=sys.stderr)

    # FIGURES
    for rule in RULES:
        print(f"{rule}_violations = {sum(counts[cell, rule] for cell in CELLS)}")
    for cell in CELLS:
        for rule in RULES:
            print(f"{cell}_{rule}_violations = {counts[cell, rule]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
