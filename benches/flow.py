#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flow_measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "vref_trim"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
puts "=== check_setup"
check_setup -verbose
puts "=== setup"
report_checks -path_delay max -format full -digits 4
puts "=== hold"
report_checks -path_delay min -format full -digits 4
puts "=== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc {written}
puts "=== end"
"""


def fail(message, log=None):
    if log is not None and log.exists():
        tail = log.read_text(errors="replace").splitlines()[-30:]
        message += "\n" + "\n".join(tail)
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work, log):
    if work.exists():
        shutil.rmtree(work)
    with log.open("w") as stream:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)],
                             stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        fail(f"the flow stopped with exit code {run.returncode} (log {log})", log)


def run_sta(corner, results, out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    liberty = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    script = out / f"sta_{corner}.tcl"
    report = out / f"sta_{corner}.rpt"
    written = out / f"sta_{corner}_written.sdc"
    written.unlink(missing_ok=True)
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
        spef=results / "6_final.spef", sdc=ROOT / "flow" / "vref_trim.sdc", written=written))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    report.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"sta at the {corner} corner exited with {run.returncode}", report)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("Error")]
    if errors:
        fail(f"sta at the {corner} corner: {errors[0]}")
    warnings = sum(1 for line in run.stdout.splitlines() if line.startswith("Warning"))
    return run.stdout, read(written), warnings


def main():
    start = time.monotonic()
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    run_flow(work, out / "flow.log")

    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    logs = work / "logs" / tail
    reports = work / "reports" / tail

    figures = {}
    try:
        route_log = read(logs / "5_2_route.log")
        drc = flow_measure.route_violations(route_log)
        if flow_measure.drc_report_count(read(reports / "5_route_drc.rpt")) != drc:
            fail("the DRC report and the routing log disagree")
        antenna_nets, antenna_pins = flow_measure.antenna_violations(route_log)
        figures["violations"] = drc + antenna_nets
        figures["route_drc_violations"] = drc
        figures["antenna_net_violations"] = antenna_nets
        figures["antenna_pin_violations"] = antenna_pins

        derates = []
        for corner in ("slow", "fast"):
            report, written, warnings = run_sta(corner, results, out)
            figures[f"setup_slack_{corner}_ns"] = flow_measure.worst_slack(report, "max")
            figures[f"hold_slack_{corner}_ns"] = flow_measure.worst_slack(report, "min")
            figures[f"check_setup_lines_{corner}"] = flow_measure.setup_warnings(report)
            figures[f"sta_warnings_{corner}"] = warnings
            derates.append(flow_measure.derate_pct(written))
        figures["derate_pct"] = min(derates)

        figures.update(flow_measure.design_extras(read(logs / "6_report.json")))
    except ValueError as error:
        fail(str(error))
    figures["wall_time_s"] = time.monotonic() - start

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
