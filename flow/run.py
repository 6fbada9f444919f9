#!/usr/bin/env python3
# Slaqo logic flow

import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = ROOT / "rtl" / "sar_logic.sv"

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
VARIANT = "base"
CORES = 2
LIBRARY = FLOW_HOME / "platforms" / PLATFORM / "lib"
CORNERS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Guards against a hung tool, well above the 2 minutes of a normal run
FLOW_MINUTES = 40
STA_MINUTES = 10

TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
"""

# The 5 % derate comes with the SDC.
STA_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "slaqo_sta die [ord::get_die_area]"

puts "slaqo_sta check_setup begin"
check_setup -verbose
puts "slaqo_sta check_setup end"

report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {{
    foreach iterm [$inst getITerms] {{
        if {{![$iterm isOutputSignal]}} {{ continue }}
        set net [$iterm getNet]
        if {{$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] == 1}} {{
            puts "slaqo_sta unloaded [$inst getName]/[[$iterm getMTerm] getName]"
        }}
    }}
}}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {{slew cap}} -digits 3

puts "slaqo_sta setup [format %.4f [sta::worst_slack -max]]"
puts "slaqo_sta hold [format %.4f [sta::worst_slack -min]]"
"""


class FlowError(Exception):
    pass


def stage_dirs():
    parts = (PLATFORM, DESIGN, VARIANT)
    return {kind: WORK.joinpath(kind, *parts) for kind in ("logs", "objects", "reports", "results")}


def parse_drc(text):
    """Violations left after the last iteration of detailed routing."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    last = counts[-1].strip().rstrip(".")
    if not last.isdigit():
        raise FlowError(f"violation count is not a number: {counts[-1]}")
    return int(last)


def parse_sta(text):
    """Worst setup and hold slack of one corner in ns, from a log that passed its checks."""
    warnings = re.findall(r"^\[(?:WARNING|ERROR) .*$", text, re.M)
    if warnings:
        raise FlowError("timing warnings: " + "; ".join(warnings[:3]))

    section = re.search(r"^slaqo_sta check_setup begin\n(.*?)^slaqo_sta check_setup end$", text, re.M | re.S)
    if section is None:
        raise FlowError("no check_setup report in the timing log")
    if section.group(1).strip():
        raise FlowError("check_setup: " + section.group(1).strip().splitlines()[0])

    # only a driver without loads may lack parasitics
    report = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if report is None:
        raise FlowError("no parasitic annotation report in the timing log")
    unannotated = report.group(2).split()
    if len(unannotated) != int(report.group(1)):
        raise FlowError("the unannotated drivers do not match their count")
    unloaded = set(re.findall(r"^slaqo_sta unloaded (\S+)\s*$", text, re.M))
    loaded = sorted(set(unannotated) - unloaded)
    if loaded:
        raise FlowError("drivers without parasitics: " + " ".join(loaded))

    slack = {}
    for kind, value in re.findall(r"^slaqo_sta (setup|hold) (\S*)\s*$", text, re.M):
        if kind in slack:
            raise FlowError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{kind} slack has no path behind it: {value}")
        slack[kind] = number
    missing = {"setup", "hold"} - slack.keys()
    if missing:
        raise FlowError("no " + " or ".join(sorted(missing)) + " slack in the timing log")
    return slack


def worst(slack):
    """Worst setup and hold slack over the corners."""
    if not slack:
        raise FlowError("no corner was timed")
    return min(corner["setup"] for corner in slack.values()), min(corner["hold"] for corner in slack.values())


def instances(text):
    """Kit cell instances of a Verilog netlist, by name."""
    found = re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", text, re.M)
    return {name: cell for cell, name in found}


def check_netlist(netlist, rtl):
    """Count the routed cells, and fail if the flow changed a cell placed by hand."""
    placed = instances(netlist)
    by_hand = instances(rtl)
    if not by_hand:
        raise FlowError("no hand-placed kit cells in the RTL")
    for name, cell in by_hand.items():
        if placed.get(name) != cell:
            raise FlowError(f"{name} is {placed.get(name, 'gone')} after the flow but {cell} in the RTL")
    return len(placed)


def run_logged(command, log, minutes, echo=None):
    """Run a command into a log, echoing the lines that match echo."""
    print("run:", " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)

        # kill the whole process group, so that no tool outlives make
        expired = threading.Event()
        def expire():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)
        timer = threading.Timer(60 * minutes, expire)
        timer.start()
        try:
            for line in process.stdout:
                out.write(line)
                if echo and re.search(echo, line):
                    print("  " + line.rstrip(), flush=True)
            status = process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"timed out after {minutes} minutes, see {log}")
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def run_flow():
    # start from an empty work folder
    for folder in stage_dirs().values():
        shutil.rmtree(folder, ignore_errors=True)
    (WORK / "tcl").mkdir(parents=True, exist_ok=True)
    (WORK / "tcl" / "make_tracks.tcl").write_text(TRACKS_TCL)
    (WORK / "tcl" / "fastroute.tcl").write_text(FASTROUTE_TCL)

    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    run_logged(command, WORK / "make.log", FLOW_MINUTES, echo=r"^Running |/synth\.sh |klayout\.sh |\[ERROR|^make.*Error")


def run_timing(results):
    slack = {}
    (WORK / "sta").mkdir(parents=True, exist_ok=True)
    for corner, liberty in CORNERS.items():
        script = WORK / "sta" / f"{corner}.tcl"
        script.write_text(STA_TCL.format(
            odb=results / "6_final.odb", liberty=liberty, sdc=SDC, spef=results / "6_final.spef"))
        log = WORK / "sta" / f"{corner}.log"
        print(f"timing: {corner} corner, {liberty.name}", flush=True)
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, STA_MINUTES)
        text = log.read_text()
        slack[corner] = parse_sta(text)
        die = re.search(r"^slaqo_sta die (.*)$", text, re.M)
        print(f"  setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns,"
              f" die {die.group(1) if die else 'unknown'} um", flush=True)
    return slack


def main():
    parser = argparse.ArgumentParser(description="Route the conversion logic in ORFS and time it at the slow and fast corners.")
    parser.add_argument("--timing-only", action="store_true", help="time the routed design of the last run again")
    options = parser.parse_args()

    dirs = stage_dirs()
    try:
        if not options.timing_only:
            print(f"flow: {DESIGN} on {PLATFORM}, {CORES} cores, work folder {WORK}", flush=True)
            run_flow()
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (dirs["results"] / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        cells = check_netlist((dirs["results"] / "6_final.v").read_text(), RTL.read_text())
        drc = parse_drc((dirs["logs"] / "5_2_route.log").read_text())
        print(f"route: {cells} cells, {drc} violations", flush=True)
        setup, hold = worst(run_timing(dirs["results"]))
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU s in the tools", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
