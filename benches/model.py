#!/usr/bin/env python3
"""Model bench: fits the real-number model to block simulations and compares it with the transistors."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402
from command_deck import deck_header, simulate_figures  # noqa: E402
from model_fit import quadratic_fit, relative_law, resistor_units, slope, zero_crossing  # noqa: E402
from trim import BODY, CODES, SUPPLIES, TEMPERATURES, sweep_body, sweep_values, target_voltage  # noqa: E402
from trim_measure import deviation_pct, nearest_code, read_figures, series  # noqa: E402

ROOT = Path.cwd()
T0 = 27.0
VDD0 = 3.3
TAPS = 64
OFFSET_SPAN = 0.02
OFFSET_STEP = 0.0002
COMPARED_CODES = (0, 16, 31)
SOURCES = ["model/vref_model.sv", "benches/model/model_tb.sv"]

# BLOCK DECK
# The core with its start-up drives the ladder, held at tap 32 (SEL5 high),
# through a 0 V source that reads the output branch current. The comparator
# is enabled with its clock low, so its preamplifier balance gives the
# offset at trim code 64, and at codes 32 and 96 the trim's least step.
# Two lone R1 units give the resistor laws.
BLOCKS = """model bench: blocks
.include {header}
.include {netlist}
.include {root}/benches/lib/target.sp
.include {root}/benches/lib/shunt.sp

Vdd vdd 0 3.3
Vddl vddl 0 {{vdd_logic}}
Xcore vdd 0 pg ng ng ltop_core lbot vref_core
Xstartup vdd vddl 0 pg ng por ready vref_startup
Vsense ltop_core ltop 0
Xladder ltop lbot vref 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 vref_ladder
Xcomparator vdd vddl 0 pg inp inn 0 vdd 0 vdd ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+ ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 ofsb5 ofsb6 cmp vref_comparator
{trim_sources}Vinn inn 0 {{vref_target}}
Vinp inp 0 {{vref_target}}

* R1 UNITS
Vfloor floor 0 0.5
Irsil 0 rsil_top {unit_current}
XRsil rsil_top floor 0 rsil w=1u l=200u
Irhigh 0 rhigh_top {unit_current}
XRhigh rhigh_top floor 0 rhigh w=2u l=0.75u

.nodeset v(pg)={{vdd-0.8}} v(ng)=1.1 v(ltop)=0.95 v(lbot)=0.5
+ v(xcore.pcb)={{vdd-0.9}} v(xcore.nc)={{vdd-1.1}}
+ v(xcomparator.q)=0 v(xcomparator.qb)={{vdd}}
.options itl1=300
.include {root}/benches/lib/dc_newton.sp

.control
set num_threads=1
option temp=27
{balance_sweeps}{sweeps}
.endc
.end
"""

SWEEP = """alter Vdd = {supply}
dc temp -40 125 15
let i = 0
while i < length(v(lbot))
  let v = v(lbot)[i]
  let a = i(vsense)[i]
  echo "lbot{index}_$&i = $&v"
  echo "current{index}_$&i = $&a"
  let i = i + 1
end
"""

TAP_SWEEP = """let i = 0
while i < length(v(lbot))
{lines}  let i = i + 1
end
"""

UNIT_LINES = """  let r = (v(rsil_top)[i] - v(floor)[i]) / {unit_current}
  echo "rsil_$&i = $&r"
  let r = (v(rhigh_top)[i] - v(floor)[i]) / {unit_current}
  echo "rhigh_$&i = $&r"
"""

UNIT_CURRENT = 2e-6
TRIM_BITS = 7
TRIM_MIDDLE = 64
TRIM_CODES = (32, 96)

BALANCE_SWEEP = """{alters}dc Vinp {offset_low} {offset_high} {offset_step}
let balance = v(xcomparator.ap) - v(xcomparator.an)
let i = 0
while i < length(balance)
  let b = balance[i]
  echo "{name}$&i = $&b"
  let i = i + 1
end
"""


def trim_levels(code):
    """Offset-trim bit levels of CODE as (OFS, OFSB) source values, LSB first."""
    bits = [(code >> k) & 1 for k in range(TRIM_BITS)]
    return [("3.3" if b else "0") for b in bits], [("0" if b else "3.3") for b in bits]


def trim_sources():
    high, low = trim_levels(TRIM_MIDDLE)
    return "".join(f"Vofs{k} ofs{k} 0 {high[k]}\nVofsb{k} ofsb{k} 0 {low[k]}\n" for k in range(TRIM_BITS))


def trim_alters(code):
    high, low = trim_levels(code)
    return "".join(f"alter Vofs{k} = {high[k]}\nalter Vofsb{k} = {low[k]}\n" for k in range(TRIM_BITS))


def balance_sweeps(target):
    """The balance at the middle code, then at each of TRIM_CODES, and the middle code restored."""
    span = dict(offset_low=f"{target - OFFSET_SPAN:.4f}", offset_high=f"{target + OFFSET_SPAN:.4f}",
                offset_step=OFFSET_STEP)
    text = BALANCE_SWEEP.format(alters="", name="balance", **span)
    for code in TRIM_CODES:
        text += BALANCE_SWEEP.format(alters=trim_alters(code), name=f"trim{code}_balance", **span)
    return text + trim_alters(TRIM_MIDDLE)


def tap_node(tap):
    """Ladder node of tap index TAP: code taps, half taps, LTOP above the last."""
    if tap == TAPS - 1:
        return "ltop"
    return f"xladder.tap{tap // 2}" + ("h" if tap % 2 else "")


def blocks_deck(target):
    sweeps = ""
    for index, supply in enumerate(SUPPLIES):
        sweeps += SWEEP.format(supply=supply, index=index)
        if supply == VDD0:
            lines = "".join(f"  let v = v({tap_node(tap)})[i]\n  echo \"tap{tap}_$&i = $&v\"\n"
                            for tap in range(TAPS))
            lines += UNIT_LINES.format(unit_current=UNIT_CURRENT)
            sweeps += TAP_SWEEP.format(lines=lines)
    return BLOCKS.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                         root=ROOT, unit_current=UNIT_CURRENT, sweeps=sweeps,
                         trim_sources=trim_sources(), balance_sweeps=balance_sweeps(target))


def fit_parameters(figures, netlist, target):
    """Model parameters from the block figures, as name -> value and tap rows."""
    temps = [float(t) for t in TEMPERATURES]
    offsets = [t - T0 for t in temps]
    count = len(temps)
    nominal = SUPPLIES.index(VDD0)
    lbot = [series(figures, f"lbot{index}_", count) for index in range(len(SUPPLIES))]
    current = [series(figures, f"current{index}_", count) for index in range(len(SUPPLIES))]
    if min(lbot[nominal]) < 0.2 or min(current[nominal]) <= 0:
        raise ValueError("the core did not conduct in the block run")

    params = {"t0_c": T0, "vdd0": VDD0}
    params["vgs_v"], params["vgs_t1"], params["vgs_t2"] = quadratic_fit(offsets, lbot[nominal])
    params["vgs_supply"] = sum(slope(SUPPLIES, [lbot[s][i] for s in range(len(SUPPLIES))])
                               for i in range(count)) / count
    params["i_supply"] = sum(slope(SUPPLIES, [current[s][i] for s in range(len(SUPPLIES))]) / current[nominal][i]
                             for i in range(count)) / count

    rsil = series(figures, "rsil_", count)
    rhigh = series(figures, "rhigh_", count)
    params["rsil_ohm"], params["rsil_t1"], params["rsil_t2"] = relative_law(offsets, rsil)
    params["rhigh_ohm"], params["rhigh_t1"], params["rhigh_t2"] = relative_law(offsets, rhigh)
    units = resistor_units(netlist, "vref_core")
    params["r1_rsil_units"] = units["rsil"]
    params["r1_rhigh_units"] = units["rhigh"]

    # SLOPE FACTOR
    # n = I R1 / (VT ln 24), from the measured current and the unit laws.
    slope_factor = []
    for i, celsius in enumerate(temps):
        r1 = units["rsil"] * rsil[i] + units["rhigh"] * rhigh[i]
        vt = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
        slope_factor.append(current[nominal][i] * r1 / (vt * math.log(24)))
    params["n0"], params["n_t1"], params["n_t2"] = relative_law(offsets, slope_factor)

    taps = []
    for tap in range(TAPS):
        volts = series(figures, f"tap{tap}_", count)
        ohms = [(v - base) / amps for v, base, amps in zip(volts, lbot[nominal], current[nominal])]
        taps.append(relative_law(offsets, ohms))

    balance = series(figures, "balance", round(2 * OFFSET_SPAN / OFFSET_STEP) + 1)
    inputs = [target - OFFSET_SPAN + k * OFFSET_STEP for k in range(len(balance))]
    params["cmp_offset_v"] = zero_crossing(inputs, balance) - target
    crossings = [zero_crossing(inputs, series(figures, f"trim{code}_balance", len(inputs))) for code in TRIM_CODES]
    params["cmp_trim_lsb_v"] = (crossings[0] - crossings[1]) / (TRIM_CODES[1] - TRIM_CODES[0])
    if not params["cmp_trim_lsb_v"] > 0:
        raise ValueError("the comparator's offset trim does not lower its balance point as the code rises")
    return params, taps


def write_parameters(path, params, taps, corner):
    lines = [f"# Model parameters fitted by benches/model.py at corner {corner}, not hand-written."]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    lines += [f"tap {tap} {ohm:.10g} {t1:.10g} {t2:.10g}" for tap, (ohm, t1, t2) in enumerate(taps)]
    path.write_text("\n".join(lines) + "\n")


def largest_difference_mv(model, transistors):
    """Largest |model - transistors| over paired points, in mV."""
    if len(model) != len(transistors) or not model:
        raise ValueError("model and transistor values must pair up")
    return max(abs(m - t) for m, t in zip(model, transistors)) * 1000


def step_extremes_pct(columns):
    """Largest and least step between neighbouring codes over every column of 32 code values."""
    steps = []
    for column in columns:
        if len(column) != 32:
            raise ValueError(f"expected 32 code values, got {len(column)}")
        steps += [(column[c + 1] - column[c]) / column[c] * 100 for c in range(31)]
    if not steps:
        raise ValueError("no columns")
    return max(steps), min(steps)


def run_model(work, params_path, points):
    """VREF of the model at each (tap, temperature, supply), from Icarus."""
    points_path = work / "model_points.txt"
    points_path.write_text("".join(f"{tap} {celsius} {supply}\n" for tap, celsius, supply in points))
    image = work / "model_tb.vvp"
    icarus.build("model", image, SOURCES)
    output = icarus.simulate("model", image, [f"+vref_params={params_path}", f"+points={points_path}"],
                             timeout=600, log=work / "model_tb.log")
    figures = read_figures(output)
    if figures.get("points") != len(points):
        sys.exit("model: the model run did not evaluate every point")
    return series(figures, "model", len(points))


def model_grid(work, params_path, extra=()):
    """The model at every code over TEMPERATURES and SUPPLIES, a list a code, and at the EXTRA points."""
    grid = [(celsius, supply) for supply in SUPPLIES for celsius in TEMPERATURES]
    points = [(2 * c, celsius, supply) for c in range(32) for celsius, supply in grid]
    values = run_model(work, params_path, points + list(extra))
    return [values[c * len(grid):(c + 1) * len(grid)] for c in range(32)], values[len(points):]


def print_steps(model):
    step_max, step_min = step_extremes_pct([list(column) for column in zip(*model)])
    print(f"step_max_pct = {step_max:.4f}")
    print(f"step_min_pct = {step_min:.4f}")


def simulate(name, title, body):
    return simulate_figures("model", name, deck_header(f"model bench: {title}") + BODY.format(body=body, root=ROOT))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--fit-only", action="store_true",
                        help="block runs, the fit and the model at every code, without the whole-circuit comparison")
    fit_only = parser.parse_args(argv).fit_only
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    target = target_voltage()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # BLOCK RUNS AND FIT
    block_figures = simulate_figures("model", "blocks", blocks_deck(target))
    try:
        params, taps = fit_parameters(block_figures, netlist, target)
    except ValueError as error:
        sys.exit(f"model: fit failed: {error}")
    params_path = work / "model_params.txt"
    write_parameters(params_path, params, taps, corner)

    # MODEL RECORDS ALONE
    # The planted ladder fault needs only the fit, which takes a third of
    # the bench's time.
    if fit_only:
        print_steps(model_grid(work, params_path)[0])
        return

    # TRANSISTORS
    vcodes = series(simulate("codes", "codes at 27 C and 3.3 V", CODES), "vcode", 32)
    code = nearest_code(vcodes, target)
    codes = tuple(dict.fromkeys((code,) + COMPARED_CODES))
    body = "".join(sweep_body(c, f"code{c}_") for c in codes)
    figures = simulate("sweep", "compared codes over temperature and supply", body)
    transistors = {c: sweep_values(figures, f"code{c}_") for c in codes}

    # MODEL AT EVERY CODE
    model, trimmed = model_grid(work, params_path, [(2 * code, T0, VDD0)])

    # AGREEMENT
    errors = {c: largest_difference_mv(model[c], transistors[c]) for c in codes}
    print(f"code = {code}")
    print(f"error_trimmed_mv = {errors[code]:.4f}")
    for c in COMPARED_CODES:
        print(f"error_code{c}_mv = {errors[c]:.4f}")
    print(f"error_mv = {max(errors.values()):.4f}")

    # MODEL RECORDS OVER TEMPERATURE AND SUPPLY
    print_steps(model)
    print(f"deviation_pct = {deviation_pct(model[code], trimmed[0]):.4f}")
    for name in ("vgs_v", "vgs_t1", "n0", "n_t1", "cmp_offset_v", "cmp_trim_lsb_v", "i_supply", "vgs_supply"):
        print(f"{name} = {params[name]:.6g}")


if __name__ == "__main__":
    main()
