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
NETLIST = ROOT / "build" / "logic" / "sar_logic.v"

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
VARIANT = "base"
CORES = 2
LIBRARY = FLOW_HOME / "platforms" / PLATFORM / "lib"
CORNERS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# scale the parasitics to the slow corner at maximum RC and the fast one at minimum RC
# The platform has one OpenRCX rule set, nominal, from which the flow writes
# 6_final.spef, and offers no RC corners. The kit ships minimum, nominal and
# maximum rule sets from open-source extraction, whose nominal holds about
# twice the platform's total capacitance, so they are not used as they
# stand. The routed design is extracted with all three, and the platform's
# SPEF is scaled by the kit's ratios of total capacitance and of total
# resistance, extreme over nominal, a ratio for each quantity and corner.
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RCX_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "librelane" / "openrcx"
KIT_RULES = {
    "minimum": RCX_DIR / "ihp-sg13g2.min.magic.rules",
    "nominal": RCX_DIR / "ihp-sg13g2.nom.magic.rules",
    "maximum": RCX_DIR / "ihp-sg13g2.max.magic.rules",
}
CORNER_RC = {"slow": "maximum", "fast": "minimum"}

# cells the flow may add
# Clock-tree synthesis adds buffers and dummy loads on the clock nets, and
# the physical-only cells carry no logic. Every other cell must be one of the
# simulated netlist, under its own name and type.
CLOCK_TREE_NAMES = re.compile(r"clkbuf_|clkload\d+$")
PHYSICAL_CELLS = re.compile(r"sg13g2_(fill|decap|antennanp)(_\d+)?$")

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

# keep the simulated netlist through the flow
# Every cell and every net outside the clock tree is marked do-not-touch
# after synthesis, so that no repair step resizes, buffers, clones or removes
# logic. The nets that reach a clock pin are left to clock-tree synthesis.
# Clock-tree synthesis must reconnect every cell with an input on a clock
# net, so their mark is lifted for that step alone and set again after it.
CLOCKED_TCL = """\
proc slaqo_clocked {object} {
    foreach iterm [$object getITerms] {
        if {[$iterm isInputSignal] && [[$iterm getMTerm] getSigType] eq "CLOCK"} { return 1 }
    }
    return 0
}
proc slaqo_on_clock {inst} {
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {[$iterm isInputSignal] && $net ne "NULL" && ![$net isDoNotTouch]} { return 1 }
    }
    return 0
}
set block [ord::get_db_block]
set marked 0
"""

HOOKS_TCL = {
    "keep_netlist.tcl": CLOCKED_TCL + """\
foreach inst [$block getInsts] {
    $inst setDoNotTouch 1
    incr marked
}
foreach net [$block getNets] {
    if {![$net isSpecial] && ![slaqo_clocked $net]} { $net setDoNotTouch 1 }
}
puts "slaqo_keep $marked cells marked"
""",
    "release_clock_cells.tcl": CLOCKED_TCL + """\
foreach inst [$block getInsts] {
    if {[slaqo_on_clock $inst]} {
        $inst setDoNotTouch 0
        incr marked
    }
}
puts "slaqo_keep $marked cells on the clock released"
""",
    "keep_clock_cells.tcl": CLOCKED_TCL + """\
foreach inst [$block getInsts] {
    if {[slaqo_on_clock $inst]} {
        $inst setDoNotTouch 1
        incr marked
    }
}
puts "slaqo_keep $marked cells on the clock marked"
""",
}

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
"""

EXTRACT_TCL = """\
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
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

puts "slaqo_sta limits begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slaqo_sta limits end"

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


def parse_limits(text):
    """Pins over the max slew, max capacitance and max fanout limits, by limit."""
    section = re.search(r"^slaqo_sta limits begin\n(.*?)^slaqo_sta limits end$", text, re.M | re.S)
    if section is None:
        raise FlowError("no limit report in the timing log")
    counts = {"slew": 0, "capacitance": 0, "fanout": 0}
    limit = None
    for line in section.group(1).splitlines():
        heading = re.fullmatch(r"max (slew|capacitance|fanout)\s*", line)
        if heading:
            limit = heading.group(1)
        elif "(VIOLATED)" in line:
            if limit is None:
                raise FlowError(f"limit violation outside a section: {line!r}")
            counts[limit] += 1
        elif line.strip() and not re.fullmatch(r"Pin\s+Limit\s+\S+\s+Slack\s*|-+\s*", line):
            raise FlowError(f"unparsed line in the limit report: {line!r}")
    return counts


def worst(slack):
    """Worst setup and hold slack over the corners."""
    if not slack:
        raise FlowError("no corner was timed")
    return min(corner["setup"] for corner in slack.values()), min(corner["hold"] for corner in slack.values())


def instances(text):
    """Kit cell instances of a Verilog netlist, by name."""
    found = re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", text, re.M)
    cells = {name: cell for cell, name in found}
    if len(cells) != len(found):
        raise FlowError("an instance name appears twice in the netlist")
    return cells


def compare_cells(routed, simulated):
    """Match the routed netlist to the simulated one, cell by cell; return the counts by type.

    The counts are those of the simulated cells and of the routed ones less
    the clock tree and the physical-only cells, then the two added groups.

    Fails on a simulated cell that is missing or changed type, and on an added
    cell that is neither in the clock tree nor physical-only.
    """
    placed = instances(routed)
    wanted = instances(simulated)
    if not wanted:
        raise FlowError("no kit cells in the simulated netlist")

    # follow the clock inverters that clock-tree synthesis moved
    # repair_clock_inverters replaces an inverter that drives registers by a
    # copy named NAME_N. Exactly one copy of the same type stands for it.
    renamed = {}
    for name, cell in wanted.items():
        if name in placed:
            continue
        copies = [other for other in placed
                  if other not in wanted and re.fullmatch(re.escape(name) + r"_\d+", other)]
        if len(copies) == 1 and placed[copies[0]] == cell:
            renamed[copies[0]] = name
        elif copies:
            raise FlowError(f"{name} became {len(copies)} cells: " + ", ".join(sorted(copies)[:5]))

    kept = {renamed.get(name, name): cell for name, cell in placed.items()}
    changed = [f"{name} ({cell} -> {kept.get(name, 'gone')})"
               for name, cell in sorted(wanted.items()) if kept.get(name) != cell]
    if changed:
        raise FlowError(f"{len(changed)} simulated cells changed in the flow: " + ", ".join(changed[:5]))

    clock_tree = {}
    physical = {}
    for name, cell in kept.items():
        if name in wanted:
            continue
        if PHYSICAL_CELLS.match(cell):
            physical[cell] = physical.get(cell, 0) + 1
        elif CLOCK_TREE_NAMES.match(name):
            clock_tree[cell] = clock_tree.get(cell, 0) + 1
        else:
            raise FlowError(f"the flow added {cell} {name}, which is not in the simulated netlist")

    simulated_counts = {}
    for cell in wanted.values():
        simulated_counts[cell] = simulated_counts.get(cell, 0) + 1
    routed_counts = {}
    for cell in placed.values():
        routed_counts[cell] = routed_counts.get(cell, 0) + 1
    for added in (clock_tree, physical):
        for cell, count in added.items():
            routed_counts[cell] -= count
    routed_counts = {cell: count for cell, count in routed_counts.items() if count}
    return simulated_counts, routed_counts, clock_tree, physical


def spef_totals(text):
    """Total net capacitance in pF and total resistance in ohm of a SPEF file."""
    if not re.search(r"^\*SPEF\b", text, re.M):
        raise FlowError("not a SPEF file")
    for unit in ("*C_UNIT 1 PF", "*R_UNIT 1 OHM"):
        if not re.search(rf"^{re.escape(unit)}\s*$", text, re.M):
            raise FlowError(f"the SPEF file lacks {unit}")
    capacitance = resistance = 0.0
    nets = 0
    for name, body in re.findall(r"^\*D_NET\s+(\S+)\s+\S+\s*\n(.*?)^\*END\s*$", text, re.M | re.S):
        nets += 1
        section = None
        for line in body.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0] in ("*CONN", "*CAP", "*RES"):
                section = fields[0]
                continue
            if section in ("*CAP", "*RES"):
                if len(fields) not in (3, 4) or (section == "*RES" and len(fields) != 4):
                    raise FlowError(f"unparsed {section} line in net {name}: {line!r}")
                try:
                    value = float(fields[-1])
                except ValueError:
                    raise FlowError(f"{section} value is not a number in net {name}: {line!r}") from None
                if section == "*CAP":
                    capacitance += value
                else:
                    resistance += value
    if nets == 0:
        raise FlowError("no *D_NET in the SPEF file")
    return capacitance, resistance


def rc_ratios(totals):
    """Capacitance and resistance ratios of each extreme over nominal; fails unless minimum < 1 < maximum."""
    nominal = totals["nominal"]
    if nominal[0] <= 0 or nominal[1] <= 0:
        raise FlowError("the nominal extraction has no capacitance or no resistance")
    ratios = {extreme: (totals[extreme][0] / nominal[0], totals[extreme][1] / nominal[1])
              for extreme in ("minimum", "maximum")}
    for index, quantity in enumerate(("capacitance", "resistance")):
        low, high = ratios["minimum"][index], ratios["maximum"][index]
        if not low < 1.0 < high:
            raise FlowError(f"{quantity} ratios out of order: minimum {low:.4f}, maximum {high:.4f}")
    return ratios


def scale_spef(text, capacitance, resistance):
    """The SPEF text with every capacitance and resistance, and each net's total, scaled."""
    out = []
    section = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "*D_NET":
            if len(fields) != 3:
                raise FlowError(f"unparsed *D_NET line: {line!r}")
            line = f"*D_NET {fields[1]} {float(fields[2]) * capacitance:.6g}"
            section = None
        elif fields and fields[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = fields[0]
        elif fields and section in ("*CAP", "*RES"):
            factor = capacitance if section == "*CAP" else resistance
            line = " ".join(fields[:-1] + [f"{float(fields[-1]) * factor:.6g}"])
        out.append(line)
    return "\n".join(out) + "\n"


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


def run_flow(netlist):
    # start from an empty work folder
    for folder in stage_dirs().values():
        shutil.rmtree(folder, ignore_errors=True)
    (WORK / "tcl").mkdir(parents=True, exist_ok=True)
    (WORK / "tcl" / "make_tracks.tcl").write_text(TRACKS_TCL)
    (WORK / "tcl" / "fastroute.tcl").write_text(FASTROUTE_TCL)
    for name, text in HOOKS_TCL.items():
        (WORK / "tcl" / name).write_text(text)

    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
        f"SYNTH_NETLIST_FILES={netlist}",
        "finish",
    ]
    run_logged(command, WORK / "make.log", FLOW_MINUTES, echo=r"^Running |/synth\.sh |klayout\.sh |\[ERROR|^make.*Error")


def run_extraction(results):
    """Extract the routed design with the kit's three rule sets; return the ratios to nominal."""
    totals = {}
    for extreme, rules in KIT_RULES.items():
        if not rules.is_file():
            raise FlowError(f"no {extreme} RC rules at {rules}")
        script = WORK / "sta" / f"extract_{extreme}.tcl"
        spef = WORK / "sta" / f"kit_{extreme}.spef"
        script.write_text(EXTRACT_TCL.format(odb=results / "6_final.odb", rules=rules, spef=spef))
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                   WORK / "sta" / f"extract_{extreme}.log", STA_MINUTES)
        totals[extreme] = spef_totals(spef.read_text())
        print(f"  kit {extreme} RC: {totals[extreme][0]:.4g} pF, {totals[extreme][1]:.4g} ohm in all", flush=True)
    ratios = rc_ratios(totals)
    for extreme, (capacitance, resistance) in ratios.items():
        print(f"  {extreme} over nominal: C x {capacitance:.4f}, R x {resistance:.4f}", flush=True)
    return ratios


def run_timing(results):
    slack = {}
    (WORK / "sta").mkdir(parents=True, exist_ok=True)
    print("extraction: the kit's rule sets, for the RC ratios", flush=True)
    ratios = run_extraction(results)
    nominal = (results / "6_final.spef").read_text()
    capacitance, resistance = spef_totals(nominal)
    print(f"  platform nominal RC (6_final.spef): {capacitance:.4g} pF, {resistance:.4g} ohm in all", flush=True)
    for corner, liberty in CORNERS.items():
        extreme = CORNER_RC[corner]
        capacitance, resistance = ratios[extreme]
        spef = WORK / "sta" / f"{corner}.spef"
        spef.write_text(scale_spef(nominal, capacitance, resistance))
        script = WORK / "sta" / f"{corner}.tcl"
        script.write_text(STA_TCL.format(odb=results / "6_final.odb", liberty=liberty, sdc=SDC, spef=spef))
        log = WORK / "sta" / f"{corner}.log"
        print(f"timing: {corner} corner, {liberty.name}, {extreme} RC"
              f" (6_final.spef with C x {capacitance:.4f}, R x {resistance:.4f})", flush=True)
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, STA_MINUTES)
        text = log.read_text()
        slack[corner] = parse_sta(text)
        limits = parse_limits(text)
        die = re.search(r"^slaqo_sta die (.*)$", text, re.M)
        print(f"  setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns,"
              f" die {die.group(1) if die else 'unknown'} um", flush=True)
        print(f"  pins over the limit: {limits['slew']} slew, {limits['capacitance']} capacitance,"
              f" {limits['fanout']} fanout", flush=True)
        if limits["slew"] or limits["capacitance"]:
            raise FlowError(f"{corner} corner: pins over the max slew or capacitance limit, see {log}")
    return slack


def main():
    parser = argparse.ArgumentParser(description="Route the conversion logic in ORFS and time it at the slow and fast corners.")
    parser.add_argument("--timing-only", action="store_true", help="time the routed design of the last run again")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="gate-level netlist to route (make logic writes it)")
    options = parser.parse_args()

    dirs = stage_dirs()
    try:
        if not options.netlist.is_file():
            raise FlowError(f"no netlist at {options.netlist} (make logic writes it)")
        if options.netlist.stat().st_mtime < RTL.stat().st_mtime:
            raise FlowError(f"{options.netlist} is older than {RTL.name} (run make logic)")
        if not options.timing_only:
            print(f"flow: {DESIGN} on {PLATFORM}, {CORES} cores, work folder {WORK}", flush=True)
            run_flow(options.netlist.resolve())
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (dirs["results"] / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        simulated, routed, clock_tree, physical = compare_cells(
            (dirs["results"] / "6_final.v").read_text(), options.netlist.read_text())
        print(f"cells: {sum(routed.values())} routed as the {sum(simulated.values())} simulated in"
              f" {options.netlist.name}, {sum(clock_tree.values())} added in the clock tree,"
              f" {sum(physical.values())} physical-only", flush=True)
        for cell in sorted(simulated):
            print(f"  {cell:18s} {simulated[cell]:3d} simulated {routed[cell]:3d} routed", flush=True)
        drc = parse_drc((dirs["logs"] / "5_2_route.log").read_text())
        print(f"route: {drc} violations", flush=True)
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
