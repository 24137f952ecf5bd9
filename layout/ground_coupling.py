"""Lumps every capacitor of an extracted netlist onto the ground net.

A coupling capacitor between two signal nets is moved to ground at both
of its ends, and each net then carries one capacitor, the sum of all that
touches it. The total capacitance seen by every net is kept (a coupling
capacitor counts at both ends, as if the far net were quiet), while the
matrix loses the off-diagonal terms that made the extracted transients
several times slower.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

GROUND = {"vss", "0", "gnd"}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)(f?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE capacitance: a number, a scale letter and an optional F."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def ground_coupling(text):
    """The netlist with its capacitors lumped, one to ground per net."""
    out = []
    caps = None
    ground = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            caps = defaultdict(float)
            ports = [word.lower() for word in words[2:]]
            ground = next((word for word in words[2:] if word.lower() in GROUND), None)
            if ground is None:
                raise ValueError(f"subcircuit {words[1]} has no ground port ({', '.join(ports)})")
        elif head == ".ends":
            if caps is None:
                raise ValueError(".ends without .subckt")
            for index, (net, value) in enumerate(sorted(caps.items())):
                out.append(f"Cg{index} {net} {ground} {value:.6g}")
            caps = None
        elif head.startswith("c") and caps is not None:
            if len(words) != 4:
                raise ValueError(f"unreadable capacitor line: {line}")
            value = farads(words[3])
            for net in words[1:3]:
                if net.lower() not in GROUND:
                    caps[net] += value
            continue
        out.append(line)
    if caps is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def main(source, target):
    path = Path(source)
    if not path.is_file():
        sys.exit(f"ground_coupling: no netlist at {source}")
    try:
        Path(target).write_text(ground_coupling(path.read_text()))
    except ValueError as error:
        sys.exit(f"ground_coupling: {source}: {error}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ground_coupling.py EXTRACTED.spice OUT.spice")
    main(*sys.argv[1:])
