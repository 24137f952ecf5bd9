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
# preamplifier (tail, offset trim units, input pair, cascodes) with EN high
# as in a search.
PREAMP = ("xmt1", "xmof", "xmo0", "xmo1", "xmo2", "xmo3", "xmo4", "xmo5", "xmo6",
          "xm1", "xm2", "xmc1", "xmc2")
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\b", re.I)

BODY = """
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd_logic}}
Vlow low 0 0
Vhigh high 0 {{vdd_logic}}

* TESTER AT THE DECISION POINT
* VTEST follows VREF, so the preamplifier sits balanced at the tap's common
* mode, as at the last decisions of a search.
Etest vtest_source 0 vref 0 1

* TAP BITS, COMPARATOR ENABLED, CLOCK IN RESET
Vset0 set_bit0 0 0
Vset1 set_bit1 0 0
Vset2 set_bit2 0 0
Vset3 set_bit3 0 0
Vset4 set_bit4 0 0
Vset5 set_bit5 0 0
Vclr0 clr_bit0 0 {{vdd_logic}}
Vclr1 clr_bit1 0 {{vdd_logic}}
Vclr2 clr_bit2 0 {{vdd_logic}}
Vclr3 clr_bit3 0 {{vdd_logic}}
Vclr4 clr_bit4 0 {{vdd_logic}}
Vclr5 clr_bit5 0 {{vdd_logic}}
Xdrivers vddl 0 set_bit0 set_bit1 set_bit2 set_bit3 set_bit4 set_bit5
+ clr_bit0 clr_bit1 clr_bit2 clr_bit3 clr_bit4 clr_bit5 low high high low
+ set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5 ckset ckclr enset enclr bench_drivers
Xcalhold vddl 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

.control
set num_threads=1
{taps}
.endc
.end
"""

# The lowest and the highest tap that a search compares: the pair's own
# margin shrinks with the common mode, the tail's grows.
TAPS = (0, 62)


def tap_body(tap, prints):
    """Set the six tap bits, solve, and print every margin with the tap as prefix."""
    lines = []
    for bit in range(6):
        high = (tap >> bit) & 1
        lines.append(f"alter vset{bit} = {'vdd_logic' if high else '0'}")
        lines.append(f"alter vclr{bit} = {'0' if high else 'vdd_logic'}")
    lines += ["op", "let enable = v(xdut.en)", f'echo "t{tap}_enable_v = $&enable"',
              "let common = v(vref)", f'echo "t{tap}_vref_v = $&common"']
    lines += [line.replace("PREFIX", f"t{tap}_") for line in prints]
    return "\n".join(lines)


def devices(netlist, cell):
    """Hv MOS instances of one subcircuit: (name, drain, gate, source, model).

    Dummies, drawn with drain and source on one net, carry no current and
    are left out.
    """
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"no subcircuit {cell} in the netlist")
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
        raise ValueError(f"{len(core)} core and {len(preamp)} preamplifier devices found")
    return core + preamp


def margins(judged, figures, taps, supply):
    """(margin in mV, tap, path, drain, gate, source) of every judged device, least first."""
    result = []
    levels = [figures.get(f"t{tap}_vref_v", 0) for tap in taps]
    if any(high < 1.05 * low for low, high in zip(levels, levels[1:])):
        raise ValueError(f"VREF at taps {taps} reads {levels}: the taps were not selected")
    for tap in taps:
        if figures.get(f"t{tap}_enable_v", 0) < 0.9 * supply:
            raise ValueError(f"the comparator enable is not high at tap {tap}")
        for index, (path, drain, gate, source, _) in enumerate(judged):
            name = f"t{tap}_h{index}"
            if name not in figures:
                raise ValueError(f"no margin for {path} at tap {tap}")
            result.append((figures[name] * 1000, tap, path, drain, gate, source))
    return sorted(result)


def main():
    try:
        judged = judged_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except ValueError as error:
        raise SystemExit(f"headroom: {error}")
    prints = []
    for index, (path, _, _, _, model) in enumerate(judged):
        prints.append(f"let h{index} = @n.xdut.{path.lower()}.n{model.lower()}[vsat]")
        prints.append(f'echo "PREFIXh{index} = $&h{index}"')
    figures = simulate_figures("headroom", "headroom",
                               deck_header("headroom bench: saturation margins at the corner's supply")
                               + BODY.format(taps="\n".join(tap_body(tap, prints) for tap in TAPS)))
    try:
        found = margins(judged, figures, TAPS, float(os.environ["SIGNOFF_VDD"]))
    except ValueError as error:
        raise SystemExit(f"headroom: {error}")

    for margin, tap, path, drain, gate, source in found:
        print(f"# tap {tap}, {path} (d {drain}, g {gate}, s {source}): {margin:.1f} mV")
    worst = found[0]
    print(f"worst device: {worst[2]} at tap {worst[1]}")
    print(f"devices = {len(judged)}")
    print(f"headroom_mv = {worst[0]:.2f}")


if __name__ == "__main__":
    main()
