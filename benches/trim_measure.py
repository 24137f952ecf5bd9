"""Code choice and deviation figures of the trim bench."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"unreadable value for {name}: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value}")
        figures[name] = number
    return figures


def series(figures, prefix, count):
    """Values prefix0 .. prefix{count-1}; a missing one is an error."""
    missing = [f"{prefix}{i}" for i in range(count) if f"{prefix}{i}" not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing[:4])}")
    return [figures[f"{prefix}{i}"] for i in range(count)]


def nearest_code(vcodes, target):
    """Code whose VREF lies nearest the target; the lower code on a tie."""
    if len(vcodes) != 32:
        raise ValueError(f"expected 32 code values, got {len(vcodes)}")
    return min(range(32), key=lambda code: (abs(vcodes[code] - target), code))


def cover_margin_pct(vcodes, target):
    """Lesser of (target - code 0) and (code 31 - target), in % of target."""
    if len(vcodes) != 32 or target <= 0:
        raise ValueError("need 32 code values and a positive target")
    return min(target - vcodes[0], vcodes[31] - target) / target * 100


def deviation_pct(values, reference):
    """Largest |value - reference| in % of the reference."""
    if not values or reference <= 0:
        raise ValueError("need values and a positive reference")
    return max(abs(value - reference) for value in values) / reference * 100
