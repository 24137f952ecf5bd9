#!/usr/bin/env python3
"""Trim bench: nearest code at 27 C and 3.3 V, then VREF over temperature and supply."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_deck import deck_header, simulate_figures  # noqa: E402
from trim_measure import cover_margin_pct, deviation_pct, nearest_code, series  # noqa: E402

ROOT = Path.cwd()
SUPPLIES = (2.97, 3.3, 3.63)
TEMPERATURES = range(-40, 126, 15)

BODY = """
Vdd vdd 0 3.3
Vtap tap 0 32
Vddl vddl 0 {{vdd_logic}}
Vtest vtest_source 0 {{vref_target}}
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap
Xcalhold vddl 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

.include {root}/benches/lib/dc_newton.sp

.control
set num_threads=1
{body}
.endc
.end
"""

CODES = """option temp=27
dc Vtap 0 62 2
let k = 0
while k < 32
  let v = v(vref)[k]
  echo "vcode$&k = $&v"
  let k = k + 1
end
"""

# The operating point at the corner's own temperature settles the level
# shifters on the new tap, and the sweep starts at the end nearer to that
# temperature. Swept upwards from -40 C at fast_hot, the tap 62 sweep after
# tap 32 lost Newton at 35 C (doc/notes/model-sweep-convergence.md). The
# figures are printed from -40 C up either way.
SWEEP = """alter Vtap = {tap}
alter Vdd = {supply}
op
dc temp {first} {last} {step}
let count = length(v(vref))
let i = 0
while i < count
  let k = {index}
  let v = v(vref)[k]
  echo "{name}$&i = $&v"
  let i = i + 1
end
"""


def target_voltage():
    text = (ROOT / "benches/lib/target.sp").read_text()
    match = re.search(r"^\.param\s+vref_target\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not match:
        raise SystemExit("trim: no vref_target in benches/lib/target.sp")
    return float(match.group(1))


def simulate(name, title, body):
    return simulate_figures("trim", name, deck_header(f"trim bench: {title}") + BODY.format(body=body, root=ROOT))


def sweep_body(code, prefix, corner_celsius=None):
    """Deck lines for VREF at CODE over TEMPERATURES at each supply, printed as PREFIX<supply>_<temperature>."""
    if corner_celsius is None:
        corner_celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    low, high, step = TEMPERATURES[0], TEMPERATURES[-1], TEMPERATURES.step
    if corner_celsius > 27:
        order = dict(first=high, last=low, step=-step, index="count - 1 - i")
    else:
        order = dict(first=low, last=high, step=step, index="i")
    return "".join(SWEEP.format(tap=2 * code, supply=supply, name=f"{prefix}{index}_", **order)
                   for index, supply in enumerate(SUPPLIES))


def sweep_values(figures, prefix):
    values = []
    for index in range(len(SUPPLIES)):
        values += series(figures, f"{prefix}{index}_", len(TEMPERATURES))
    return values


def main():
    target = target_voltage()

    # CODES AT 27 C AND 3.3 V
    vcodes = series(simulate("codes", "codes at 27 C and 3.3 V", CODES), "vcode", 32)
    code = nearest_code(vcodes, target)

    # TEMPERATURE AND SUPPLY
    figures = simulate("sweep", "trimmed and untrimmed codes over temperature and supply",
                       sweep_body(code, "trimmed") + sweep_body(16, "untrimmed"))
    trimmed = sweep_values(figures, "trimmed")
    untrimmed = sweep_values(figures, "untrimmed")

    print(f"code = {code}")
    print(f"vref_trimmed_v = {vcodes[code]:.6f}")
    print(f"deviation_pct = {deviation_pct(trimmed, vcodes[code]):.4f}")
    print(f"cover_margin_pct = {cover_margin_pct(vcodes, target):.4f}")
    print(f"untrimmed_error_pct = {(vcodes[16] - target) / target * 100:.4f}")
    print(f"untrimmed_deviation_pct = {deviation_pct(untrimmed, vcodes[16]):.4f}")


if __name__ == "__main__":
    main()
