"""Parameter fits of the real-number model from block simulations."""

import math
import re


def quadratic_fit(xs, ys):
    """Least-squares a0, a1, a2 of y = a0 + a1 x + a2 x^2."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError("need at least three points, as many x as y")
    if not all(math.isfinite(value) for value in list(xs) + list(ys)):
        raise ValueError("points must be finite")
    sums = [sum(x ** power for x in xs) for power in range(5)]
    rhs = [sum(y * x ** power for x, y in zip(xs, ys)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] + [rhs[row]] for row in range(3)]

    # GAUSS-JORDAN WITH PIVOTING
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise ValueError("points do not fix a quadratic")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(3):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return tuple(matrix[row][3] / matrix[row][row] for row in range(3))


def relative_law(xs, ys):
    """y0, t1, t2 of y = y0 (1 + t1 x + t2 x^2)."""
    a0, a1, a2 = quadratic_fit(xs, ys)
    if a0 == 0:
        raise ValueError("zero value at the origin")
    return a0, a1 / a0, a2 / a0


def slope(xs, ys):
    """Least-squares slope of y against x."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("need at least two points, as many x as y")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("x does not vary")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def zero_crossing(xs, ys):
    """x at which y changes sign, by linear interpolation; exactly one change allowed."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("need at least two points, as many x as y")
    found = []
    for index in range(len(xs) - 1):
        y1, y2 = ys[index], ys[index + 1]
        if y1 == 0:
            found.append(xs[index])
        elif y1 * y2 < 0:
            found.append(xs[index] + (xs[index + 1] - xs[index]) * y1 / (y1 - y2))
    if ys[-1] == 0:
        found.append(xs[-1])
    if len(found) != 1:
        raise ValueError(f"expected one sign change, found {len(found)}")
    return found[0]


DEVICE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+\S+\s+(rsil|rhigh)\b", re.I)


def resistor_units(netlist, subckt):
    """Counts of rsil and rhigh devices in SUBCKT whose ends differ (dummies excluded)."""
    counts = {"rsil": 0, "rhigh": 0}
    inside = False
    found = False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            inside = found = True
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        match = DEVICE.match(line) if inside else None
        if match and match.group(1).lower() != match.group(2).lower():
            counts[match.group(3).lower()] += 1
    if not found:
        raise ValueError(f"no subckt {subckt} in the netlist")
    return counts
