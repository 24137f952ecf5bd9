#!/usr/bin/env python3

import argparse
import csv
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/dev"))
import icarus  # noqa: E402
import model  # noqa: E402
import model_record  # noqa: E402
from command_deck import simulate_figures  # noqa: E402
from trim import SUPPLIES, TEMPERATURES, target_voltage  # noqa: E402
from trim_measure import cover_margin_pct, deviation_pct, read_figures, series  # noqa: E402

CONFIG = "benches/dev/coverage.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
PARTS = 10000                  # a MOS corner
SEED = 20261226
GRID_SIGMAS = 4.0              # sheet fits at the nominal and this many sigma either side
SPLITS = (("low", "low"), ("low", "high"), ("high", "low"), ("high", "high"))
ACCURACY_LIMIT_PCT = 3.0
INTERPOLATION_LIMIT_MV = 0.5
JOBS = 3
MISMATCH_SAMPLES = 20
T0 = 27.0
VDD0 = 3.3
TAPS = 64
FOLLOW_SPAN = (0.5, 1.2)       # fitted unit change over the requested sheet change
FOLLOW_STILL = 1e-3            # unit change allowed when its sheet was not moved

# Stands in for the comparator's offset-trim step in a fit that lacks it.
FALLBACK_TRIM_LSB_V = 0.15e-3

STAT_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/resistors_stat.lib"
CORNER_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
SHEETS = ("rhigh", "rsil")

WORK = ROOT / "build/yield"
FITS = WORK / "fit"
MISMATCH = WORK / "mismatch"
TABLE = WORK / "parts.csv"
REPORT = ROOT / "doc/coverage_yield.md"
SOURCES = ["rtl/vref_trim.sv", "model/vref_model.sv", "benches/model/record_tb.sv"]
MODEL_SOURCE = ROOT / "model/vref_model.sv"
COLUMNS = ("corner", "part", "rhigh", "rsil", "code", "range", "offset", "vref_trimmed_v",
           "trim_error_pct", "deviation_pct")


# MODEL PARAMETER NAMES

def model_scalars(path=MODEL_SOURCE):
    match = re.search(r"string\s+NAMES\s*\[\s*SCALARS\s*\]\s*=\s*'\{(.*?)\};", Path(path).read_text(), re.S)
    if not match:
        raise ValueError(f"no NAMES list in {path}")
    return tuple(re.findall(r'"(\w+)"', match.group(1)))


MODEL_SCALARS = model_scalars()


# KIT SHEET STATISTICS

def library_sections(text):
    """Lines of each .LIB section of a corner library, by section name."""
    sections, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            name = words[1].lower()
            sections[name] = []
        elif words and words[0].lower() == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    return sections


def section_param(sections, section, name):
    lines = sections.get(section)
    if lines is None:
        raise ValueError(f"no section {section} in the corner library")
    for line in lines:
        match = re.match(rf"\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", line, re.I)
        if match:
            return float(match.group(1))
    raise ValueError(f"no {name} in section {section} of the corner library")


def read_sheets(stat_path, corner_path):
    """Nominal, relative sigma and corner values of each sheet, from the kit's libraries.

    The statistical library draws each sheet as gauss(nominal, rvar, divisor),
    whose relative sigma is rvar / divisor.
    """
    for path in (stat_path, corner_path):
        if not Path(path).is_file():
            raise ValueError(f"cannot read {path}")
    text = Path(stat_path).read_text()
    corners = library_sections(Path(corner_path).read_text())
    divisors = {match.group(1).lower(): float(match.group(2))
                for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)}
    sheets = {}
    for sheet in SHEETS:
        match = re.search(rf"^\s*\.param\s+mc_rsh_{sheet}\s*=\s*'?\s*gauss\(\s*rsh_{sheet}_norm\s*,"
                          rf"\s*([0-9.eE+-]+)\s*,\s*(\w+|[0-9.eE+-]+)\s*\)", text, re.M | re.I)
        if not match:
            raise ValueError(f"no statistical draw of rsh_{sheet} in {stat_path}")
        if not re.search(rf"^\s*\.param\s+rsh_{sheet}\s*=\s*mc_rsh_{sheet}\s*$", text, re.M | re.I):
            raise ValueError(f"rsh_{sheet} does not take its draw in {stat_path}")
        divisor = match.group(2).lower()
        if divisor in divisors:
            divisor = divisors[divisor]
        try:
            sigma = float(match.group(1)) / float(divisor)
        except ValueError:
            raise ValueError(f"unreadable sigma of rsh_{sheet} in {stat_path}") from None
        nominal = section_param(corners, "res_typ_stat", f"rsh_{sheet}_norm")
        low = section_param(corners, "res_bcs", f"rsh_{sheet}")
        high = section_param(corners, "res_wcs", f"rsh_{sheet}")
        if not (sigma > 0 and low < nominal < high):
            raise ValueError(f"rsh_{sheet}: sigma {sigma}, corners {low} and {high} about {nominal}")
        sheets[sheet] = {"nominal": nominal, "sigma": sigma, "low": low, "high": high}
    return sheets


def sheet_value(sheet, z):
    return sheet["nominal"] * (1 + sheet["sigma"] * z)


def grid_values(sheet):
    """Fit values of one sheet: the nominal and GRID_SIGMAS either side, as passed to signoff."""
    return [float(f"{sheet_value(sheet, z):.6g}") for z in (-GRID_SIGMAS, 0.0, GRID_SIGMAS)]


# INTERPOLATION

def lagrange_weights(nodes, x):
    """Weights of the polynomial through NODES at X; X outside the nodes fails."""
    if len(nodes) < 2 or len(set(nodes)) != len(nodes):
        raise ValueError(f"need distinct nodes, got {nodes}")
    if not (math.isfinite(x) and min(nodes) <= x <= max(nodes)):
        raise ValueError(f"{x} lies outside the fitted span {min(nodes)} to {max(nodes)}")
    weights = []
    for i, node in enumerate(nodes):
        weight = 1.0
        for j, other in enumerate(nodes):
            if j != i:
                weight *= (x - other) / (node - other)
        weights.append(weight)
    return weights


def interpolate(grid, rhigh, rsil):
    """Parameter vector at (rhigh, rsil) from vectors fitted on a full grid {(rhigh, rsil): vector}."""
    xs = sorted({x for x, _ in grid})
    ys = sorted({y for _, y in grid})
    missing = [(x, y) for x in xs for y in ys if (x, y) not in grid]
    if missing:
        raise ValueError(f"the grid lacks a fit at {missing[0]}")
    lengths = {len(vector) for vector in grid.values()}
    if len(lengths) != 1:
        raise ValueError("the fits differ in length")
    weights = [(wx * wy, grid[(x, y)]) for x, wx in zip(xs, lagrange_weights(xs, rhigh))
               for y, wy in zip(ys, lagrange_weights(ys, rsil))]
    return [sum(w * vector[k] for w, vector in weights) for k in range(lengths.pop())]


# STATISTICS

def statistics(deviations, limit=ACCURACY_LIMIT_PCT):
    """Mean, standard deviation, 99th percentile (nearest rank), largest and count within LIMIT."""
    values = sorted(deviations)
    if not values:
        raise ValueError("no parts")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("a deviation is not finite")
    count = len(values)
    mean = sum(values) / count
    sigma = (sum((v - mean) ** 2 for v in values) / (count - 1)) ** 0.5 if count > 1 else 0.0
    return {"parts": count, "mean": mean, "sigma": sigma, "p99": values[math.ceil(0.99 * count) - 1],
            "largest": values[-1], "within": sum(v <= limit for v in values)}


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([row[name] for name in COLUMNS] for row in rows)


def read_table(path):
    """Parts of the table, typed; an empty, short or garbled table fails."""
    if not Path(path).is_file():
        raise ValueError(f"no table {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {', '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise ValueError(f"{path} line {number}: {len(line)} fields")
        try:
            row = {"corner": line[0], "part": int(line[1]), "code": int(line[4]), "range": int(line[5]),
                   "offset": int(line[6])}
            for index in (2, 3, 7, 8, 9):
                row[COLUMNS[index]] = float(line[index])
        except ValueError:
            raise ValueError(f"{path} line {number}: unreadable field") from None
        if row["corner"] not in CORNERS or row["range"] not in (0, 1) or not 0 <= row["code"] <= 31:
            raise ValueError(f"{path} line {number}: corner, range or code out of place")
        if not all(math.isfinite(row[COLUMNS[index]]) for index in (2, 3, 7, 8, 9)):
            raise ValueError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no parts")
    return rows


def summary(rows):
    """Parts, RANGE count, and accuracy and largest trim error of the trimmed rest (None when none is left)."""
    if not rows:
        raise ValueError("no parts")
    trimmed = [row for row in rows if not row["range"]]
    accuracy = statistics([row["deviation_pct"] for row in trimmed]) if trimmed else None
    trim_error = max((abs(row["trim_error_pct"]) for row in trimmed), default=None)
    lost = len(rows) - (accuracy["within"] if accuracy else 0)
    return {"parts": len(rows), "range": sum(row["range"] for row in rows), "accuracy": accuracy,
            "trim_error": trim_error, "lost": lost}


def worst_by_corner(cases, key):
    """Largest value of KEY among the cases of each MOS corner."""
    worst = {}
    for case in cases:
        value = case[key]
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
        worst[case["corner"]] = max(worst.get(case["corner"], value), value)
    return worst


# FITS

def fit_bench():
    """Block deck and fit of the model bench, run by signoff in the fit's own folder."""
    work = Path(os.environ["SIGNOFF_DIR"])
    target = target_voltage()
    figures = simulate_figures("coverage_yield", "blocks", model.blocks_deck(target))
    try:
        params, taps = model.fit_parameters(figures, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), target)
    except ValueError as error:
        sys.exit(f"coverage_yield: fit failed: {error}")
    model.write_parameters(work / "model_params.txt", params, taps, os.environ.get("SIGNOFF_CORNER", "unknown"))
    for name in ("rsil_ohm", "rhigh_ohm", "vgs_v", "n0", "cmp_offset_v", "cmp_trim_lsb_v"):
        if name in params:
            print(f"{name} = {params[name]:.6g}")


def fit_name(corner, rhigh, rsil):
    return f"{corner}_{rhigh:g}_{rsil:g}"


def fit_command(corner, rhigh, rsil, schematic):
    return ["signoff", "sim", CONFIG, "fit", "--corner", corner, "--samples", "0"] + \
        (["--schematic"] if schematic else []) + \
        ["--at", f"rsh_rhigh={rhigh:g}", "--at", f"rsh_rsil={rsil:g}",
         "--out", str((FITS / fit_name(corner, rhigh, rsil)).relative_to(ROOT))]


def mismatch_command(schematic):
    return ["signoff", "sim", CONFIG, "fit", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES),
            "-j", str(JOBS)] + (["--schematic"] if schematic else []) + ["--out", str(MISMATCH.relative_to(ROOT))]


def run_logged(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"{' '.join(command)}\n{result.stdout}{result.stderr}\nsignoff exit {result.returncode}\n")
    return result.returncode


def run_fit(point, schematic):
    corner, rhigh, rsil = point
    return point, run_logged(fit_command(corner, rhigh, rsil, schematic),
                             FITS / f"{fit_name(corner, rhigh, rsil)}.log")


def run_fits(points, schematic):
    """The mismatch run, then a fit at every point, JOBS at a time."""
    FITS.mkdir(parents=True, exist_ok=True)
    code = run_logged(mismatch_command(schematic), WORK / "mismatch.log")
    print(f"mismatch run: exit {code}", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        for (corner, rhigh, rsil), code in pool.map(lambda point: run_fit(point, schematic), points):
            print(f"fit {fit_name(corner, rhigh, rsil)}: exit {code}", flush=True)


def fit_points(sheets):
    grid = [(rhigh, rsil) for rhigh in grid_values(sheets["rhigh"]) for rsil in grid_values(sheets["rsil"])]
    splits = [(sheets["rhigh"][a], sheets["rsil"][b]) for a, b in SPLITS]
    return grid, splits


def load_parameters(path):
    """Scalars and taps of a parameter file; every scalar of the model but cmp_trim_lsb_v and every tap
    must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    scalars, taps = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "tap" and len(words) == 5:
                key, values, table = int(words[1]), [float(w) for w in words[2:]], taps
            elif words[0] in MODEL_SCALARS and len(words) == 2:
                key, values, table = words[0], float(words[1]), scalars
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path} line {number}: unreadable") from None
        if key in table or not all(math.isfinite(v) for v in (values if isinstance(values, list) else [values])):
            raise ValueError(f"{path} line {number}: repeated or not finite")
        table[key] = values
    missing = [name for name in MODEL_SCALARS if name not in scalars and name != "cmp_trim_lsb_v"]
    if missing or sorted(taps) != list(range(TAPS)):
        raise ValueError(f"{path} lacks {', '.join(missing) or 'taps'}")
    return scalars, taps


def complete(scalars):
    """Give a fit that lacks the offset-trim step the fallback; True when it did."""
    if "cmp_trim_lsb_v" in scalars:
        return False
    scalars["cmp_trim_lsb_v"] = FALLBACK_TRIM_LSB_V
    return True


def bench_folder(out, pattern):
    """The one run folder of a fit bench under OUT whose name matches PATTERN."""
    found = sorted(path.parent for path in (out / "spec/fit").glob(f"{pattern}/model_params.txt"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} fits under {out} match {pattern}")
    return found[0]


def load_fit(corner, rhigh, rsil):
    """Scalars, taps and extracted cells of one fit, which must have passed."""
    name = fit_name(corner, rhigh, rsil)
    log = FITS / f"{name}.log"
    if not log.is_file() or not re.search(r"^signoff exit 0$", log.read_text(), re.M):
        raise ValueError(f"the fit {name} did not run or failed, see {log}")
    folder = bench_folder(FITS / name, f"{corner}_*")
    return (*load_parameters(folder / "model_params.txt"), extracted_cells(folder))


def load_mismatch():
    log = WORK / "mismatch.log"
    if not log.is_file() or not re.search(r"^signoff exit 0$", log.read_text(), re.M):
        raise ValueError("the mismatch run did not run or failed, see build/yield/mismatch.log")
    fits = []
    for sample in range(1, MISMATCH_SAMPLES + 1):
        folder = bench_folder(MISMATCH, f"tt_sample_{sample}")
        fits.append((*load_parameters(folder / "model_params.txt"), extracted_cells(folder)))
    return fits


def extracted_cells(folder):
    """Cells that a run simulated from their extracted layouts, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise ValueError(f"no cells.spice in {folder}")
    return tuple(sorted(re.findall(r"^\*\s*(\w+), extracted by the project", path.read_text(), re.M)))


def sheet_follows(requested, requested_nominal, fitted, fitted_nominal):
    """True when a fitted unit moved with its sheet, which shows that the sheet override took effect."""
    asked = requested / requested_nominal - 1
    moved = fitted / fitted_nominal - 1
    if abs(asked) < 1e-9:
        return abs(moved) <= FOLLOW_STILL
    return FOLLOW_SPAN[0] <= moved / asked <= FOLLOW_SPAN[1]


def check_sheets(fits, sheets):
    """Every fit's R1 units against those of its corner's fit at the nominal sheets."""
    nominal = {name: sheets[name]["nominal"] for name in SHEETS}
    for (corner, rhigh, rsil), fit in fits.items():
        base = fits.get((corner, nominal["rhigh"], nominal["rsil"]))
        if base is None:
            raise ValueError(f"no fit of {corner} at the nominal sheets")
        for name, value in (("rhigh", rhigh), ("rsil", rsil)):
            unit = f"{name}_ohm"
            if not sheet_follows(value, nominal[name], fit[0][unit], base[0][unit]):
                raise ValueError(f"{unit} of {fit_name(corner, rhigh, rsil)} ({fit[0][unit]:.4g}) does not follow "
                                 f"rsh_{name} = {value:g} from {base[0][unit]:.4g} at {nominal[name]:g}")


# PARTS

def simulate_part(job):
    path, target = job
    output = icarus.simulate(f"coverage_yield, {path.name}", WORK / "record_tb.vvp",
                             [f"+vref_params={path}", f"+vtest={target}"], timeout=60)
    figures = read_figures(output)
    trimmed = figures["vref_trimmed"]
    result = {"code": int(figures["code"]), "range": int(figures["range"]), "offset": int(figures["offset"]),
              "vref_trimmed_v": trimmed, "trim_error_pct": (trimmed - target) / target * 100,
              "deviation_pct": deviation_pct(series(figures, "vref", 3 * len(TEMPERATURES)), trimmed)}
    path.unlink()
    return result


def draw_sheet(sheet, rng):
    """A sheet value of the kit's distribution; draws beyond GRID_SIGMAS are drawn again."""
    redraws = 0
    while True:
        z = rng.gauss(0.0, 1.0)
        if abs(z) <= GRID_SIGMAS:
            return sheet_value(sheet, z), redraws
        redraws += 1


def corner_parts(corner, index, grid, sheets, samples, names, tap_count, target, pool):
    rng = random.Random(SEED + index)
    mean = [sum(column) / len(samples) for column in zip(*samples)]
    folder = WORK / "parts" / corner
    folder.mkdir(parents=True, exist_ok=True)
    jobs, draws, redraws = [], [], 0
    for part in range(PARTS):
        rhigh, extra_rhigh = draw_sheet(sheets["rhigh"], rng)
        rsil, extra_rsil = draw_sheet(sheets["rsil"], rng)
        redraws += extra_rhigh + extra_rsil
        base = interpolate(grid, rhigh, rsil)
        drawn = model_record.draw(samples, rng)
        vector = [b + d - m for b, d, m in zip(base, drawn, mean)]
        path = folder / f"part_{part}.txt"
        model_record.write_parameters(path, *model_record.unflatten(vector, names, tap_count))
        jobs.append((path, target))
        draws.append((part, rhigh, rsil))
    results = list(pool.map(simulate_part, jobs))
    rows = [{"corner": corner, "part": part, "rhigh": rhigh, "rsil": rsil, **result}
            for (part, rhigh, rsil), result in zip(draws, results)]
    return rows, redraws


# SPLIT CASES AND INTERPOLATION CHECK

def model_values(params, points, name):
    work = WORK / "check" / name
    work.mkdir(parents=True, exist_ok=True)
    path = work / "params.txt"
    model_record.write_parameters(path, *params)
    return model.run_model(work, path, points), path


def split_case(corner, point, fit, grid, names, tap_count, target):
    rhigh, rsil = point
    scalars, taps = fit
    name = fit_name(corner, rhigh, rsil)
    codes = [(2 * code, T0, VDD0) for code in range(32)]
    vcodes, path = model_values((scalars, taps), codes, name)
    part = simulate_part((path, target))

    sweep = [(2 * code, celsius, supply) for code in range(32) for supply in SUPPLIES for celsius in TEMPERATURES]
    direct, _ = model_values((scalars, taps), sweep, name + "_direct")
    interpolated, _ = model_values(model_record.unflatten(interpolate(grid, rhigh, rsil), names, tap_count),
                                   sweep, name + "_interpolated")
    return {"corner": corner, "rhigh": rhigh, "rsil": rsil, "vref0": vcodes[0], "vref31": vcodes[31],
            "untrimmed_pct": (vcodes[16] - target) / target * 100, "margin_pct": cover_margin_pct(vcodes, target),
            "range": part["range"], "code": part["code"],
            "interpolation_mv": max(abs(a - b) for a, b in zip(direct, interpolated)) * 1000}


# REPORT

def percent(count, total):
    return f"{count} ({100 * count / total:.2f}%)"


def accuracy_cells(result):
    accuracy = result["accuracy"]
    if accuracy is None:
        return " | ".join(["no part trimmed"] + [""] * 5)
    return (f"{accuracy['mean']:.3f} | {accuracy['sigma']:.3f} | {accuracy['p99']:.3f} | "
            f"{accuracy['largest']:.3f} | {percent(accuracy['within'], result['parts'])} | "
            f"{result['trim_error']:.3f}")


def circuits_description(extracted):
    if not extracted:
        return "every block was simulated from its schematic"
    return (f"{' and '.join(f'`{cell}`' for cell in extracted)} were simulated from their extracted layouts "
            "(capacitance only, coupling lumped to ground by `make extracted`) and the other blocks from "
            "their schematics")


def source_state():
    """Commit and the uncommitted changes that bear on the fits and the parts."""
    paths = ["circuits", "layout", "benches/model.py", "benches/model_fit.py", "benches/model", "model", "rtl"]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    changed = sorted(line[3:] for line in status if line.strip())
    if not changed:
        return f"commit {commit}, unchanged"
    return f"commit {commit} with uncommitted changes to {', '.join(f'`{path}`' for path in changed)}"


def write_report(context, results, splits):
    sheets = context["sheets"]
    target = context["target"]
    lines = [
        "# Coverage yield at the sheet split",
        "",
        "VREF at code 0 is set by the ladder's base, whose share of rsil and rhigh equals R1's, so it hardly "
        "moves when the two sheets split apart. The span above it is 31 segments of rhigh against R1, and it "
        "shrinks when rhigh is low and rsil high. The kit's statistical library draws the two sheets apart, "
        "so we state the ladder's coverage as a yield. We count the parts whose search raises RANGE over the "
        "joint spread of the sheets, the MOS corners and the mismatch run, and give the trimmed accuracy of "
        "the rest.",
        "",
        "This note was generated by `benches/dev/coverage_yield.py` and is not hand-written. Every figure in "
        "it comes from the real-number model (`model/vref_model.sv`) trimmed by the trim logic "
        "(`rtl/vref_trim.sv`) in Icarus. None comes from a transistor run. The commands of the run are listed "
        "at the end.",
        "",
        "## Method",
        "",
        f"We draw {PARTS:,} parts at each MOS corner (tt, slow_cold and fast_hot). Each part is made up as "
        "follows:",
        "",
        "- Its rhigh and rsil sheets are drawn apart, each from a normal distribution with the kit's nominal "
        f"and sigma (table below). Draws beyond {GRID_SIGMAS:g} sigma are drawn again, which leaves out "
        f"{context['left_out_pct']:.4f}% of each sheet's distribution ({context['redraws']} redraws in this "
        "run).",
        "- Its model parameters at those sheets are interpolated from fits at the MOS corner on a grid of "
        f"three values of each sheet (the nominal and {GRID_SIGMAS:g} sigma either side), by the quadratic "
        "through the three values of each sheet.",
        f"- Mismatch is added as a Gaussian with the covariance of {MISMATCH_SAMPLES} fixed-seed mismatch "
        "fits at tt with typical sheets, about the interpolated parameters, as in "
        "`benches/dev/model_record.py`. The same spread in absolute units is used at every corner and sheet.",
        "",
        "Each fit is the block deck and parameter fit of the model bench (`benches/model.py`), run by "
        "`benches/dev/coverage.toml` with the two sheets set by `--at`. The transistor sweeps that the model "
        "bench compares the model with are left out, because they feed no parameter and take two thirds of "
        "its time. A fit whose R1 units do not follow the requested sheets stops the run.",
        "",
        f"The trim logic then trims the part against the chosen VREF ({target:.3f} V, `benches/lib/target.sp`) "
        "at 27 C and 3.3 V, offset calibration first, and VREF is read from -40 to 125 C in 15 C steps at "
        "2.97, 3.3 and 3.63 V (`benches/model/record_tb.sv`). The trimmed accuracy is the largest "
        "|VREF - trimmed VREF| over those points as a share of the trimmed VREF, for the parts without RANGE. "
        f"A part is lost when RANGE is raised or its trimmed accuracy exceeds {ACCURACY_LIMIT_PCT:g}%. "
        "The combined figures pool the three MOS corners with equal weight.",
        "",
    ]
    if context["fallback"]:
        lines += [
            "Note that no fit of this run carried the comparator's offset-trim step (`cmp_trim_lsb_v`). Every "
            f"part was given the script's fallback of {FALLBACK_TRIM_LSB_V * 1000:g} mV a code instead of a "
            "fitted value.",
            "",
        ]
    else:
        lines += [
            "Every fit of this run carried its own offset-trim step (`cmp_trim_lsb_v`), so the script's "
            f"fallback of {FALLBACK_TRIM_LSB_V * 1000:g} mV was not used.",
            "",
        ]
    lines += [
        "The sheet statistics are read from the kit at run time (`resistors_stat.lib` for the sigma, "
        "`cornerRES.lib` for the nominal and the bcs and wcs values):",
        "",
        "| sheet | nominal (Ohm/sq) | sigma (%) | bcs | wcs | bcs and wcs in sigma |",
        "|---|---|---|---|---|---|",
    ]
    for name in SHEETS:
        sheet = sheets[name]
        spread = [(sheet[side] / sheet["nominal"] - 1) / sheet["sigma"] for side in ("low", "high")]
        lines.append(f"| {name} | {sheet['nominal']:g} | {100 * sheet['sigma']:.2f} | {sheet['low']:g} | "
                     f"{sheet['high']:g} | {spread[0]:+.2f}, {spread[1]:+.2f} |")

    lines += [
        "",
        "## Results",
        "",
        "| MOS corner | parts | RANGE raised | lost | accuracy mean (%) | standard deviation (%) | "
        f"99th percentile (%) | largest (%) | within {ACCURACY_LIMIT_PCT:g}% | largest trim error at 27 C (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS + ("combined",):
        result = results[corner]
        lines.append(f"| {corner} | {result['parts']:,} | {percent(result['range'], result['parts'])} | "
                     f"{percent(result['lost'], result['parts'])} | {accuracy_cells(result)} |")

    lines += [
        "",
        "The accuracy columns cover the parts without RANGE. The trim error is |trimmed VREF - chosen VREF| "
        "at 27 C and 3.3 V.",
        "",
        "Codes chosen by the trim logic (parts at each code, RANGE parts included):",
        "",
        "| code | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    histograms = context["histograms"]
    for code in range(32):
        counts = [histograms[corner].get(code, 0) for corner in CORNERS]
        if any(counts):
            lines.append(f"| {code} | " + " | ".join(str(count) for count in counts) + " |")

    lines += [
        "",
        "## Split cases at the sheet corners",
        "",
        "Each case is the MOS corner's fit at one pairing of the kit's bcs and wcs values of the two sheets, "
        "without mismatch, at 27 C and 3.3 V. The untrimmed error is VREF at code 16 against the chosen VREF. The "
        "coverage margin is the lesser of (chosen VREF - VREF(0)) and (VREF(31) - chosen VREF), as a share "
        "of the chosen VREF, and is negative where no code reaches the chosen VREF.",
        "",
        "| MOS corner | rhigh | rsil | VREF(0) (V) | VREF(31) (V) | untrimmed error (%) | coverage margin (%) "
        "| RANGE | code |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in splits:
        lines.append(f"| {case['corner']} | {case['rhigh']:g} | {case['rsil']:g} | {case['vref0']:.4f} | "
                     f"{case['vref31']:.4f} | {case['untrimmed_pct']:+.2f} | {case['margin_pct']:+.2f} | "
                     f"{'raised' if case['range'] else 'low'} | {case['code']} |")

    lines += [
        "",
        "## Interpolation check",
        "",
        "The four split fits of each corner are not grid points, so they check the interpolation. The model's "
        "VREF at every code, temperature and supply of the sweep is computed from the interpolated parameters "
        f"and from the fit's own, and the run stops when the two differ by more than {INTERPOLATION_LIMIT_MV:g} mV.",
        "",
        "| MOS corner | largest interpolation error (mV) |",
        "|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {context['interpolation'][corner]:.3f} |")

    lines += [
        "",
        "## Limits",
        "",
        "- Every figure is from the model. The model bench holds it to the transistors at the three MOS corners "
        "with the corners' own sheets (`signoff/vref.toml`). These fits at other sheets were not compared with "
        "the transistors.",
        "- The MOS process is three corners, not a distribution, and the combined figure weighs them equally. "
        "It is not a production yield.",
        f"- The mismatch spread comes from {MISMATCH_SAMPLES} samples at tt with typical sheets and is applied "
        "unchanged at the other corners and sheets.",
        "- Each sheet is one value for the whole part. Gradients across the die enter only through the "
        "mismatch run.",
        "- The comparator decides exactly as the model's equation says, with no noise, and the tester voltage "
        "is exact. Temperature and supply during the trim are exactly 27 C and 3.3 V.",
        f"- Sheet draws are truncated at {GRID_SIGMAS:g} sigma, and with {PARTS:,} parts a corner a share "
        f"below {100 / PARTS:.2f}% cannot be told from zero.",
        "",
        "## Run",
        "",
        f"The fits and the mismatch run came from {context['source']}. In both, "
        f"{circuits_description(context['netlists'])}. Fixed seeds were used throughout (parts {SEED} and "
        "up, one a corner, and the mismatch run's own sample seeds).",
        "",
        "The commands of this run, from the project's root:",
        "",
        "```",
        *context["commands"],
        "```",
    ]
    REPORT.write_text("\n".join(lines) + "\n")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Coverage yield of the model over the sheet spread.")
    parser.add_argument("--reuse-fits", action="store_true",
                        help="read the fits of an earlier run in build/yield instead of running them")
    parser.add_argument("--schematic", action="store_true",
                        help="fits and mismatch run on the schematics")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("coverage_yield: PDK_ROOT is not set")
    try:
        sheets = read_sheets(Path(pdk) / STAT_LIBRARY, Path(pdk) / CORNER_LIBRARY)
    except ValueError as error:
        sys.exit(f"coverage_yield: {error}")
    target = target_voltage()
    grid_points, split_points = fit_points(sheets)
    points = [(corner, *point) for corner in CORNERS for point in grid_points + split_points]

    # FITS
    WORK.mkdir(parents=True, exist_ok=True)
    if not args.reuse_fits:
        run_fits(points, args.schematic)
    try:
        sample_fits = load_mismatch()
        fits = {point: load_fit(*point) for point in points}
        check_sheets(fits, sheets)
    except ValueError as error:
        sys.exit(f"coverage_yield: {error}")

    fallback = [complete(fit[0]) for fit in sample_fits + list(fits.values())]
    if len(set(fallback)) != 1:
        sys.exit("coverage_yield: some fits carry cmp_trim_lsb_v and some do not")
    names = sorted(sample_fits[0][0])
    tap_count = len(sample_fits[0][1])
    samples = [model_record.flatten(*fit[:2]) for fit in sample_fits]
    netlists = {fit[2] for fit in sample_fits + list(fits.values())}
    if len(netlists) != 1:
        sys.exit("coverage_yield: the fits and the mismatch run were not simulated from the same netlists")
    grids = {corner: {(rhigh, rsil): model_record.flatten(*fits[(corner, rhigh, rsil)][:2])
                      for rhigh, rsil in grid_points} for corner in CORNERS}

    # PARTS
    icarus.build("coverage_yield", WORK / "record_tb.vvp", SOURCES)
    rows, redraws = [], 0
    with ThreadPoolExecutor(JOBS) as pool:
        for index, corner in enumerate(CORNERS):
            corner_rows, corner_redraws = corner_parts(corner, index, grids[corner], sheets, samples, names,
                                                       tap_count, target, pool)
            rows += corner_rows
            redraws += corner_redraws
            print(f"parts {corner}: {len(corner_rows)}", flush=True)
    write_table(TABLE, rows)

    # SPLIT CASES
    splits = [split_case(corner, point, fits[(corner, *point)][:2], grids[corner], names, tap_count, target)
              for corner in CORNERS for point in split_points]

    # STATISTICS FROM THE TABLE
    try:
        table = read_table(TABLE)
        results = {corner: summary([row for row in table if row["corner"] == corner]) for corner in CORNERS}
        results["combined"] = summary(table)
        interpolation = worst_by_corner(splits, "interpolation_mv")
    except ValueError as error:
        sys.exit(f"coverage_yield: {error}")
    histograms = {corner: {} for corner in CORNERS}
    for row in table:
        histograms[row["corner"]][row["code"]] = histograms[row["corner"]].get(row["code"], 0) + 1

    schematic = " --schematic" if args.schematic else ""
    flags = " ".join(flag for flag, on in (("--reuse-fits", args.reuse_fits), ("--schematic", args.schematic)) if on)
    commands = ["# the mismatch run",
                " ".join(mismatch_command(args.schematic)),
                "# a fit for each MOS corner C and sheet pair R, S",
                f"signoff sim {CONFIG} fit --corner C --samples 0{schematic} "
                "--at rsh_rhigh=R --at rsh_rsil=S --out build/yield/fit/C_R_S",
                "# R in " + ", ".join(f"{v:g}" for v in sorted({point[0] for point in grid_points + split_points})),
                "# S in " + ", ".join(f"{v:g}" for v in sorted({point[1] for point in grid_points + split_points})),
                "# the parts and this document",
                f"python3 benches/dev/coverage_yield.py {flags}".strip()]
    if not args.reuse_fits and not args.schematic:
        commands = ["make coverage-yield", "# which runs"] + commands
    context = {"sheets": sheets, "target": target, "redraws": redraws, "histograms": histograms,
               "left_out_pct": 100 * math.erfc(GRID_SIGMAS / math.sqrt(2)), "interpolation": interpolation,
               "source": source_state(), "netlists": netlists.pop(), "commands": commands,
               "fallback": fallback[0]}
    write_report(context, results, splits)

    for corner in CORNERS + ("combined",):
        result = results[corner]
        print(f"range_share_{corner}_pct = {100 * result['range'] / result['parts']:.4f}")
        if result["accuracy"]:
            for key in ("mean", "sigma", "p99", "largest"):
                print(f"accuracy_{key}_{corner}_pct = {result['accuracy'][key]:.4f}")
    worst = max(interpolation.values())
    print(f"interpolation_error_mv = {worst:.4f}")
    if worst > INTERPOLATION_LIMIT_MV:
        sys.exit(f"coverage_yield: interpolation error {worst:.3f} mV exceeds {INTERPOLATION_LIMIT_MV} mV")


if __name__ == "__main__":
    if sys.argv[1:] == ["fit"]:
        fit_bench()
    else:
        main()
