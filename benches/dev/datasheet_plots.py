#!/usr/bin/env python3
"""Datasheet curves in doc/img from the runs of make datasheet-plots and make model-record."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
from trim import SUPPLIES, TEMPERATURES, target_voltage  # noqa: E402
from trim_measure import read_figures, series  # noqa: E402

RUNS = ROOT / "build/datasheet"
IMAGES = ROOT / "doc/img"
CORNERS = ("tt", "slow_cold", "fast_hot")
SIZE = (5.0, 3.2)


def figures_of(path):
    if not path.exists():
        sys.exit(f"datasheet_plots: missing {path}")
    return read_figures(path.read_text())


def columns(path, count):
    """Whitespace columns of an ngspice wrdata file; COUNT numbers a row."""
    if not path.exists():
        sys.exit(f"datasheet_plots: missing {path}")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        sys.exit(f"datasheet_plots: {path} does not hold {count} columns a row")
    return list(zip(*rows))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/img/{name}")


def temperature_curves():
    figure, axes = plt.subplots(figsize=SIZE)
    nominal = SUPPLIES.index(3.3)
    count = len(TEMPERATURES)
    for corner in CORNERS:
        figures = figures_of(RUNS / f"trim/spec/trim/{corner}/sweep.log")
        code = int(figures_of(RUNS / f"trim/spec/trim/{corner}/command.log")["code"])
        values = series(figures, f"trimmed{nominal}_", count)
        axes.plot(list(TEMPERATURES), values, marker="o", markersize=3, label=f"{corner}, code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V), 3.3 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "vref_temperature.png")


def code_curves():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = series(figures_of(RUNS / f"trim/spec/trim/{corner}/codes.log"), "vcode", 32)
        axes.plot(range(32), values, marker=".", label=corner)
    axes.axhline(target_voltage(), color="grey", linestyle="--", linewidth=0.8, label="chosen VREF")
    axes.set_xlabel("code")
    axes.set_ylabel("VREF (V), 27 C, 3.3 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "vref_codes.png")


def startup_curve():
    data = columns(RUNS / "tt/spec/startup/tt/startup_wave.txt", 4)
    time, vdd, vref = data[0], data[1], data[3]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([t * 1e6 for t in time], vdd, label="VDD")
    axes.plot([t * 1e6 for t in time], vref, label="VREF")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "startup.png")


def search_curve():
    data = columns(RUNS / "tt/spec/search/tt/search_wave.txt", 6)
    time, vref, vtest = data[0], data[1], data[3]
    done = data[5]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([t * 1e6 for t in time], vref, label="VREF")
    axes.plot([t * 1e6 for t in time], vtest, label="VTEST")
    axes.set_ylim(0.80, 1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    right = axes.twinx()
    right.plot([t * 1e6 for t in time], done, color="grey", linewidth=0.8, label="DONE")
    right.set_ylabel("DONE (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "search.png")


def histogram():
    path = ROOT / "build/record/parts.csv"
    if not path.exists():
        sys.exit(f"datasheet_plots: missing {path}; run make model-record first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    codes = [int(row["code"]) for row in rows]
    deviations = [float(row["deviation_pct"]) for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    left.hist(codes, bins=range(33), align="left", rwidth=0.8)
    left.set_xlabel("trimmed code")
    left.set_ylabel("parts")
    right.hist(deviations, bins=30)
    right.set_xlabel("trimmed accuracy (%)")
    right.set_ylabel("parts")
    save(figure, "trim_histogram.png")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    temperature_curves()
    code_curves()
    startup_curve()
    search_curve()
    histogram()


if __name__ == "__main__":
    main()
