#!/usr/bin/env python3

from pathlib import Path

# RESISTOR UNITS
RSIL_W = "1u"
RSIL_L = "200u"
RHIGH_W = "2u"
RHIGH_L = "0.75u"
TRIM_W = "1u"

# TRIM SEGMENTS
# Two strings of narrow units, A and B, run in parallel and are joined at
# every tap, so a segment is one unit of A and one of B in series with their
# mates, and each unit carries half the current. Each segment is GROWTH times
# the one below it, so every step is the same share of VREF and the largest
# step, at code 0, is no larger than the mean. Unit lengths follow from the
# kit's typical rhigh at w = 1 um: 1478.3 Ohm per um of body and 160 Ohm of
# contacts (1360 Ohm a square over 0.92 um of effective width).
SEGMENT_UNIT_OHM = 1026.0  # unit of segment 0, one step, as A and B are in parallel
GROWTH = 1.00441
TRIM_OHM_PER_UM = 1360 / 0.92
TRIM_CONTACTS_OHM = 160.0
GRID = 0.005  # um

BASE_RSIL_UNITS = 34
BASE_RHIGH_UNITS = 48
TOP_RHIGH_UNITS = 1  # holds half tap 31 1/2; layout/vref_ladder.tcl draws exactly one

# TREE SWITCHES
SWITCH_W = 1.0  # um
SWITCH_L = 0.45  # um
DIFFUSION_EXTENSION = 0.34  # um, single-finger hv junction length

CODE_TAPS = 32
LEVELS = 6


def segment_lengths(k):
    """Body lengths of the units of segment k in strings A and B, on the 5 nm grid.

    The two strings split the rounding, so the parallel pair lands within a
    quarter of a grid step of the graded value."""
    ohm = SEGMENT_UNIT_OHM * GROWTH ** k
    steps = round(2 * (ohm - TRIM_CONTACTS_OHM) / TRIM_OHM_PER_UM / GRID)
    return steps // 2 * GRID, (steps - steps // 2) * GRID


OUTPUT = Path(__file__).with_name("vref_ladder.sp")
LAYOUT_OUTPUT = Path(__file__).resolve().parents[1] / "layout/vref_ladder_sizes.tcl"


def code_tap(k):
    return f"TAP{k}"


def half_tap(k):
    """Node of half tap k+1/2."""
    if k == CODE_TAPS - 1 and TOP_RHIGH_UNITS == 1:
        return "LTOP"
    return f"TAP{k}H"


def tree_node(level, index):
    if level == LEVELS:
        return "VREF"
    return f"N{level}_{index}"


def tree_input(t):
    return code_tap(t // 2) if t % 2 == 0 else half_tap(t // 2)


def switch_line(name, drain, gate, source):
    w = SWITCH_W
    area = w * DIFFUSION_EXTENSION
    perimeter = 2 * (w + DIFFUSION_EXTENSION)
    return (f"{name} {drain} {gate} {source} VSS sg13_hv_nmos w={w:g}u l={SWITCH_L:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
            " $ Ron against 1 pF settling, small gate and junction load")


def string_lines():
    lines = []
    count = 0

    def unit(kind, bottom, top, reason, size):
        nonlocal count
        count += 1
        lines.append(f"XR{count} {bottom} {top} VSS {kind} {size} $ {reason}")

    lines.append("* R2 BASE")
    base_units = BASE_RSIL_UNITS + BASE_RHIGH_UNITS
    node = "LBOT"
    for i in range(base_units):
        top = code_tap(0) if i == base_units - 1 else f"B{i + 1}"
        if i < BASE_RSIL_UNITS:
            size = f"w={RSIL_W} l={RSIL_L}"
            unit("rsil", node, top, "same unit as R1, keeps Rbase/R1 free of TC", size)
        else:
            size = f"w={RHIGH_W} l={RHIGH_L}"
            unit("rhigh", node, top, "same unit as R1, keeps Rbase/R1 free of TC", size)
        node = top

    lines.append("")
    lines.append("* TRIM SEGMENTS")
    for k in range(CODE_TAPS - 1):
        for string, length in zip("AB", segment_lengths(k)):
            size = f"w={TRIM_W} l={length:.3f}u"
            reason = f"string {string}, half the current, graded step"
            unit("rhigh", code_tap(k), half_tap(k), reason, size)
            unit("rhigh", half_tap(k), code_tap(k + 1), reason, size)

    lines.append("")
    lines.append("* TOP PART")
    for string, length in zip("AB", segment_lengths(CODE_TAPS - 2)):
        size = f"w={TRIM_W} l={length:.3f}u"
        unit("rhigh", code_tap(CODE_TAPS - 1), half_tap(CODE_TAPS - 1),
             f"string {string}, half step above tap 31, then headroom", size)
    return lines


def tree_lines():
    lines = []
    for level in range(1, LEVELS + 1):
        lines.append("")
        lines.append(f"* TREE LEVEL {level}")
        bit = level - 1
        for index in range(2 ** (LEVELS - level)):
            out = tree_node(level, index)
            if level == 1:
                low, high = tree_input(2 * index), tree_input(2 * index + 1)
            else:
                low, high = tree_node(level - 1, 2 * index), tree_node(level - 1, 2 * index + 1)
            lines.append(switch_line(f"XM{level}_{2 * index}", out, f"SELB{bit}", low))
            lines.append(switch_line(f"XM{level}_{2 * index + 1}", out, f"SEL{bit}", high))
    return lines


def write(path, text):
    """Write only a changed file, so make does not rebuild the layout for nothing."""
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def main():
    assert TOP_RHIGH_UNITS == 1, "layout/vref_ladder.tcl draws one top unit"
    sel = " ".join(f"SEL{i}" for i in range(LEVELS))
    selb = " ".join(f"SELB{i}" for i in range(LEVELS))
    lines = [
        "* Generated by circuits/gen_ladder.py, not hand-written. Edit the script and rerun it.",
        "",
        f".subckt vref_ladder LTOP LBOT VREF {sel} {selb} VSS",
        "",
    ]
    lines += string_lines()
    lines += tree_lines()
    lines += ["", ".ends vref_ladder", ""]
    write(OUTPUT, "\n".join(lines))

    pairs = [segment_lengths(k) for k in range(CODE_TAPS - 1)]
    top = segment_lengths(CODE_TAPS - 2)
    write(LAYOUT_OUTPUT,
          "# Generated by circuits/gen_ladder.py, not hand-written, with the netlist.\n"
          f"set base_rsil_units {BASE_RSIL_UNITS}\n"
          f"set base_rhigh_units {BASE_RHIGH_UNITS}\n"
          f"set lengths_a {{{' '.join(f'{a:.3f}' for a, _ in pairs)}}}  ;# um, string A, segment 0 to {CODE_TAPS - 2}\n"
          f"set lengths_b {{{' '.join(f'{b:.3f}' for _, b in pairs)}}}  ;# um, string B\n"
          f"set top_length_a {top[0]:.3f}\n"
          f"set top_length_b {top[1]:.3f}\n")


if __name__ == "__main__":
    main()
