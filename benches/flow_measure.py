import itertools
import json
import math
import re

SECTION = re.compile(r"^=== (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRT_DONE = "[INFO DRT-0198] Complete detail routing."
ANT_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANT_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_ENTRY = re.compile(r"^violation type:", re.M)

DERATE_KINDS = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text}")
    return value


# STA REPORT
def sections(text):
    """Text under each '=== name' marker of a timing report, by name."""
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        name = mark.group(1)
        if name in found:
            raise ValueError(f"section {name} appears twice")
        found[name] = text[mark.end():end]
    if "end" not in found:
        raise ValueError("the timing report stops before its end marker")
    return found


def path_slacks(section):
    """Slack of every path in a report_checks section, checked against its verdict."""
    if "No paths found" in section:
        raise ValueError("no constrained paths in the section")
    slacks = []
    for text, verdict in SLACK.findall(section):
        value = number(text, "slack")
        if (value < 0) != (verdict == "VIOLATED"):
            raise ValueError(f"slack {text} is marked {verdict}")
        slacks.append(value)
    if not slacks:
        raise ValueError("no path slack in the section")
    return slacks


def worst_slack(text, check):
    """Worst setup ('max') or hold ('min') slack in ns of one corner's report.

    The worst path of each group must agree with report_worst_slack to the
    report's last digit.
    """
    if check not in ("max", "min"):
        raise ValueError(f"unknown check {check!r}")
    parts = sections(text)
    name = "setup" if check == "max" else "hold"
    for needed in (name, "worst"):
        if needed not in parts:
            raise ValueError(f"the timing report has no {needed} section")
    worst_path = min(path_slacks(parts[name]))
    totals = [number(value, "worst slack") for kind, value in WORST.findall(parts["worst"])
              if kind == check]
    if len(totals) != 1:
        raise ValueError(f"expected one 'worst slack {check}' line, found {len(totals)}")
    if abs(totals[0] - worst_path) > 1.5e-4:
        raise ValueError(f"worst {name} path {worst_path} disagrees with worst slack {totals[0]}")
    return worst_path


def setup_warnings(text):
    """Lines that check_setup printed; a clean design prints none."""
    parts = sections(text)
    if "check_setup" not in parts:
        raise ValueError("the timing report has no check_setup section")
    return sum(1 for line in parts["check_setup"].splitlines() if line.strip())


# DERATE
def sdc_commands(text):
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def derate_pct(sdc_text):
    """Least derate in % that an SDC written by the timing session applies.

    Cell and net delays, clock and data, rise and fall, early and late are
    each taken; a combination that no set_timing_derate reaches counts as 0.
    """
    commands = sdc_commands(sdc_text)
    if not any(command.startswith("create_clock") for command in commands):
        raise ValueError("not a written SDC: no create_clock")
    grid = {key: 1.0 for key in itertools.product(("early", "late"), DERATE_KINDS,
                                                   DERATE_PATHS, DERATE_EDGES)}
    object_margins = []
    for command in commands:
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        options = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise ValueError(f"set_timing_derate without a value: {command}")
        factor = number(values[0], "derate")
        sides = [side for side in ("early", "late") if side in options]
        if len(sides) != 1:
            raise ValueError(f"set_timing_derate needs exactly one of -early, -late: {command}")
        side = sides[0]
        unknown = options - {"early", "late", "cell_check", *DERATE_KINDS, *DERATE_PATHS, *DERATE_EDGES}
        if unknown:
            raise ValueError(f"unknown set_timing_derate option: {sorted(unknown)[0]}")
        if options & {"cell_check"} and not options & set(DERATE_KINDS):
            continue
        kinds = [kind for kind in DERATE_KINDS if kind in options] or list(DERATE_KINDS)
        paths = [path for path in DERATE_PATHS if path in options] or list(DERATE_PATHS)
        edges = [edge for edge in DERATE_EDGES if edge in options] or list(DERATE_EDGES)
        if len(values) > 1:
            object_margins.append(margin_pct(side, factor))
            continue
        for key in itertools.product([side], kinds, paths, edges):
            grid[key] = factor
    margins = [margin_pct(key[0], factor) for key, factor in grid.items()] + object_margins
    return min(margins)


def margin_pct(side, factor):
    return (factor - 1.0) * 100 if side == "late" else (1.0 - factor) * 100


# ROUTING
def route_violations(log_text):
    """Routing DRC violations left when detailed routing completed (last count in its log)."""
    if DRT_DONE not in log_text:
        raise ValueError("detailed routing did not complete")
    counts = DRT_COUNT.findall(log_text)
    if not counts:
        raise ValueError("no violation count in the routing log")
    return int(counts[-1])


def drc_report_count(report_text):
    """Violations listed in the router's DRC report; an empty report lists none."""
    if not report_text.strip():
        return 0
    count = len(DRC_ENTRY.findall(report_text))
    if count == 0:
        raise ValueError("the DRC report has text but no violation entry")
    return count


def antenna_violations(log_text):
    """Nets and pins that break the antenna rule, from the last check_antennas."""
    nets = ANT_NETS.findall(log_text)
    pins = ANT_PINS.findall(log_text)
    if not nets or not pins:
        raise ValueError("no antenna check in the routing log")
    return int(nets[-1]), int(pins[-1])


# FLOW METRICS
def design_extras(metrics_text):
    """Cell count and areas from the finish stage's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ValueError(f"unreadable metrics: {error}") from None
    keys = {
        "cell_count": "finish__design__instance__count__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
    }
    extras = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ValueError(f"metrics lack {key}")
        extras[name] = number(str(metrics[key]), key)
    return extras
