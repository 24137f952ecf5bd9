#!/usr/bin/env python3
"""Headroom bench: least VDS - VDSsat of the saturated devices at the corner's supply."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_deck import deck_header, simulate_figures  # noqa: E402

# JUDGED DEVICES
# Every hv MOS of the core with its cascode bias, and the comparator's
# preamplifier (tail, input pair, cascodes) with EN high as in a search.
PREAMP = ("xmt1", "xmt2", "xm1", "xm2", "xmc1", "xmc2")
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\b", re.I)

BODY = """
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd_logic}}
Vtest vtest_source 0 {{vref_target}}
Vlow low 0 0
Vhigh high 0 {{vdd_logic}}

* TAP 32, COMPARATOR ENABLED, CLOCK IN RESET
Xdrivers vddl 0 low low low low low high high high high high high low
+ low high high low
+ set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5 ckset ckclr enset enclr bench_drivers

.control
set num_threads=1
op
let enable = v(xdut.en)
echo "enable_v = $&enable"
{prints}
.endc
.end
"""


def devices(netlist, cell):
    """Hv MOS instances of one subcircuit: (name, drain, gate, source, model).

    Dummies, drawn with drain and source on one net, carry no current and
    are left out.
    """
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise SystemExit(f"headroom: no subcircuit {cell} in the netlist")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()
    return [match.groups() for match in map(MOS.match, lines)
            if match and match.group(2).lower() != match.group(4).lower()]


def judged_devices(netlist):
    """(instance path, drain, gate, source) of every judged device."""
    core = [(f"xcore.{name}", drain, gate, source, model)
            for name, drain, gate, source, model in devices(netlist, "vref_core")]
    preamp = [(f"xcomparator.{name}", drain, gate, source, model)
              for name, drain, gate, source, model in devices(netlist, "vref_comparator")
              if name.lower() in PREAMP]
    if not core or len(preamp) != len(PREAMP):
        raise SystemExit(f"headroom: {len(core)} core and {len(preamp)} preamplifier devices found")
    return core + preamp


def main():
    judged = judged_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    prints = "\n".join(
        f"let h{index} = @n.xdut.{path.lower()}.n{model.lower()}[vsat]\n"
        f'echo "h{index} = $&h{index}"'
        for index, (path, _, _, _, model) in enumerate(judged))
    figures = simulate_figures("headroom", "headroom",
                               deck_header("headroom bench: saturation margins at the corner's supply")
                               + BODY.format(prints=prints))
    if figures.get("enable_v", 0) < 0.9 * float(os.environ["SIGNOFF_VDD"]):
        raise SystemExit("headroom: the comparator enable is not high")

    margins = []
    for index, (path, drain, gate, source, _) in enumerate(judged):
        if f"h{index}" not in figures:
            raise SystemExit(f"headroom: no margin for {path}")
        margins.append((figures[f"h{index}"] * 1000, path, drain, gate, source))
    margins.sort()
    for margin, path, drain, gate, source in margins:
        print(f"# {path} (d {drain}, g {gate}, s {source}): {margin:.1f} mV")
    print(f"worst device: {margins[0][1]}")
    print(f"devices = {len(margins)}")
    print(f"headroom_mv = {margins[0][0]:.2f}")


if __name__ == "__main__":
    main()
