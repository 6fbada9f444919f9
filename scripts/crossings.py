#!/usr/bin/env python3
"""Block benches at the crossing corners."""

import argparse
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/slaqo.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MOST_JOBS = 3


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res, cap and hbt {self.passives}"


CROSSINGS = (
    Crossing("ff_hot_low", "ff", 1.08, 85, "bcs", "fast and hot at the lowest supply"),
    Crossing("ss_cold_bcs", "ss", 1.08, -40, "bcs", "slow and cold transistors with fast passives"),
    Crossing("ff_hot_wcs", "ff", 1.32, 85, "wcs", "fast transistors with slow passives"),
)


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    points: tuple = ((),)
    crossings: tuple = ()
    minutes: float = 0
    command: tuple = ()
    cells: tuple = ()


# whole-circuit conversion near full scale on the low-gain path, three frames
FULLSCALE_INPUTS = (0.78, 0.795, 0.8)
FULLSCALE_FRAMES = len(FULLSCALE_INPUTS)
FULLSCALE_COLUMNS = ["dout10", "dout9", "dout8", "dout7", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1",
                     "dout0", "valid", "src_hg", "src_lg", "src_th", "xdut.ts"]
TOP_FILES = ("cells/slaqo.spice", "cells/slaqo_cosim.spice", "build/logic/sar_logic_cosim.spice")


BENCHES = (
    Bench("startup", ("time_us", "tail_ua"), ((("ramp_us", 1),), (("ramp_us", 100),))),
    Bench("sampler_ron", ("mux_kohm", "bit9_tau_ns", "top_kohm")),
    Bench("noise", ("input_mv",)),
    Bench("stability", ("phase_margin_deg",)),
    Bench("latch", ("decision_ns",)),
    Bench("offset", ("before_mv", "after_mv"), command=("-m", "slaqo.offset"), cells=("bias", "comparator", "vcm")),
    Bench("range", ("trip_mv",), ((("vthresh", 0.5),), (("vthresh", 0.75),))),
    Bench("fullscale_lg", ("error_lsb",), crossings=("ff_hot_low",), minutes=60),
)

# rows judged here on a bench of this script, from a row of the configuration with its figure renamed
OWN_ROWS = {"fullscale_lg": ("convert_corners", "fullscale_lg.error_lsb")}

ROWS = (
    "bias_startup",
    "mux_on_resistance",
    "top_switch_on_resistance",
    "bit9_time_constant",
    "comparator_noise",
    "loop_stability",
    "latch_decision",
    "offset_untrimmed",
    "offset_trimmed",
    "path_select",
    "fullscale_lg",
)

# ngspice messages after which a run's figures cannot be trusted
ERROR_PATTERNS = (
    r"\s*(error|fatal)\b.*",
    r".*\berror:.*",
    r".*timestep too small.*",
    r".*simulation\(s\) aborted.*",
    r".*interrupted due to error.*",
    r".*no convergence.*",
    r"\s*\w+\s*=\s*failed\b.*",
    r".*\bmeas\w*\b.*failed!.*",
    r".*no such command.*",
    r".*is not a valid .* line, ignored.*",
    r"\s*undefined parameter.*",
    r".*unable to open.*",
    r"\s*too (few|many) parameters for subcircuit.*",
    r"\s*warning from checkvalid.*",
    r"\s*warning : ic on non-existent node.*",
)
ERRORS = re.compile("(?im)^(" + "|".join(ERROR_PATTERNS) + ")$")


@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: Bench
    point: tuple
    folder: Path
    temp: float
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""
    cpu_seconds: float = 0.0
    warnings: int = 0

    @property
    def label(self):
        at = " ".join(f"{name}={value:g}" for name, value in self.point)
        return " ".join(filter(None, [self.crossing.name, self.bench.name, at]))


def header(crossing, options, pdk_root, temp=None):
    """Model sections, options, temperature and parameters of one crossing; temp replaces its own."""
    models = Path(pdk_root) / MODELS
    process = crossing.process
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{crossing.passives}"),
        ("cornerCAP.lib", f"cap_{crossing.passives}"),
        ("cornerHBT.lib", f"hbt_{crossing.passives}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {models / name} {section}" for name, section in sections]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {crossing.temp if temp is None else temp:g}")
    lines.append(f".param vdd={crossing.vdd:g}")
    lines.append(".param vref=0.8")
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    """Start-up file of every run: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    found = sorted((Path(pdk_root) / OSDI).glob("*.osdi"))
    if not found:
        raise RunError(f"no OSDI model in {Path(pdk_root) / OSDI}")
    lines += [f"osdi {path}" for path in found]
    return "\n".join(lines) + "\n"


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_subcircuits(text):
    """Names of the subcircuits that the x lines of a netlist place."""
    names = set()
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            names.add(plain[-1].lower())
    return names


def cell_files(root, config):
    """{subcircuit: cell file} for the leaf cells of the configuration's library."""
    library = config["library"]
    owners = {}
    for cell in library["cells"]:
        path = Path(root) / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise RunError(f"cell file {path} is missing")
        for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()):
            owners[name.lower()] = path
    return owners


def top_files(root):
    """{subcircuit: file} for the top level and the co-simulated logic, which whole-circuit decks place."""
    owners = {}
    for name in TOP_FILES:
        path = Path(root) / name
        if not path.is_file():
            raise RunError(f"{path} is missing (make logic builds the logic netlist)")
        for subcircuit in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()):
            owners[subcircuit.lower()] = path
    return owners


def cells_for(deck, owners):
    """Cell files that a deck needs, with the ones that those files place in turn."""
    needed = []
    waiting = instance_subcircuits(deck)
    seen = set()
    while waiting:
        name = waiting.pop()
        seen.add(name)
        path = owners.get(name)
        if path is None or path in needed:
            continue
        needed.append(path)
        waiting |= instance_subcircuits(path.read_text()) - seen
    if not needed:
        raise RunError("the deck places no cell of the library")
    order = list(dict.fromkeys(owners.values()))
    return sorted(needed, key=order.index)


def bench_temperature(bench, rows):
    """The temperature that the rows of a bench ask for with at = {temp = T}, or None for the crossing's own."""
    asked = set()
    for row in rows.values():
        if row.get("figure", "").split(".")[0] != bench.name or "temp" not in row.get("at", {}):
            continue
        temp = row["at"]["temp"]
        if isinstance(temp, list):
            if len(temp) != 1:
                raise RunError(f"row {row['name']} asks for {len(temp)} temperatures, and a crossing runs one")
            temp = temp[0]
        asked.add(float(temp))
    if len(asked) > 1:
        raise RunError(f"the rows of bench {bench.name} ask for temperatures {sorted(asked)}")
    return asked.pop() if asked else None


def bench_source(bench):
    """The deck of a bench; for a command bench, its module's text with the cells that it places."""
    if bench.name == "fullscale_lg":
        return fullscale_deck(ROOT)
    if bench.command:
        module = ROOT / "python" / (bench.command[-1].replace(".", "/") + ".py")
        placed = "".join(f"x{index} {cell}\n" for index, cell in enumerate(bench.cells))
        return f"* {bench.name}, cells placed by {bench.command[-1]}\n{placed}" + module.read_text()
    return (ROOT / f"benches/{bench.name}.sp").read_text()


def source_name(bench):
    if bench.name == "fullscale_lg":
        return "scripts/crossings.py"
    if bench.command:
        return "python/" + bench.command[-1].replace(".", "/") + ".py"
    return f"benches/{bench.name}.sp"


def run_command(run, head, environment, minutes):
    """A command bench as signoff runs it, with the crossing's header and the cells in the run folder."""
    (run.folder / "header.spice").write_text(head)
    environment = dict(environment, SIGNOFF_DIR=str(run.folder), SIGNOFF_HEADER=str(run.folder / "header.spice"),
                       SIGNOFF_NETLIST=str(run.folder / "cells.spice"), SIGNOFF_CORNER=run.crossing.name,
                       SIGNOFF_PROCESS=run.crossing.process, SIGNOFF_VDD=f"{run.crossing.vdd:g}",
                       SIGNOFF_TEMP=f"{run.temp:g}", SIGNOFF_VREF="0.8", SIGNOFF_SEED="")
    with open(run.folder / "run.log", "w") as output:
        process = subprocess.Popen([sys.executable, *run.bench.command], cwd=ROOT, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    return os.waitstatus_to_exitcode(status), usage


def fullscale_deck(root):
    """Whole-circuit deck: the bench sources, vin_hg at vdda, and one low-gain frame at each input."""
    sources = (Path(root) / "benches/sources.inc").read_text()
    if re.search(r"(?im)^\s*\.(lib|include)\b", sources):
        raise RunError("benches/sources.inc includes another file")
    steps = []
    for frame, vin in enumerate(FULLSCALE_INPUTS):
        if frame:
            steps += [f"{frame * 1000 - 150}n {FULLSCALE_INPUTS[frame - 1]:g}", f"{frame * 1000 - 149}n {vin:g}"]
        else:
            steps.append(f"0 {vin:g}")
    stop = FULLSCALE_FRAMES * 1000 + 300
    columns = " ".join(f"v({name})" for name in FULLSCALE_COLUMNS)
    lines = [
        "Slaqo whole-circuit conversion near full scale on the low-gain path",
        sources,
        "xdut vdda vddd 0 vref vin_hg vin_lg vthresh clk rst_n start trim4 trim3 trim2 trim1 trim0",
        "+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid slaqo_cosim",
        "",
        "* vin_hg at vdda sets the range flag, so every frame converts vin_lg",
        "vhg src_hg 0 dc {vdd}",
        f"vlg src_lg 0 pwl({' '.join(steps)})",
        "vth src_th 0 dc 0.7",
        "vtrim4 src_trim4 0 dc {vdd}",
        "vtrim3 src_trim3 0 dc 0",
        "vtrim2 src_trim2 0 dc 0",
        "vtrim1 src_trim1 0 dc 0",
        "vtrim0 src_trim0 0 dc 0",
        "",
        ".option method=gear reltol=1e-5 klu",
        f".tran 1n {stop}n",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        f"save {columns}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata fullscale.dat {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fullscale_figures(folder, vdd, vref):
    """Each word of the full-scale run and error_lsb, the largest code error against its input."""
    from slaqo.frames import read_words, sampling_instants, word_errors
    from slaqo.waveform import WaveformError, read_wrdata

    try:
        data = read_wrdata(Path(folder) / "fullscale.dat", required=FULLSCALE_COLUMNS)
        words = read_words(data, vdd)
        if len(words) != FULLSCALE_FRAMES:
            raise RunError(f"{len(words)} words read, {FULLSCALE_FRAMES} expected")
        errors = word_errors(words, sampling_instants(data, vdd), data, vref)
    except WaveformError as error:
        raise RunError(str(error)) from None
    figures = {"error_lsb": [max(errors)]}
    for frame, ((_, flag, code), error) in enumerate(zip(words, errors)):
        figures[f"word{frame}_range"] = [float(flag)]
        figures[f"word{frame}_code"] = [float(code)]
        figures[f"word{frame}_error_lsb"] = [error]
    return figures


def deck_body(text, point):
    """The deck without its title and .end, with the point's parameters set in its own .param lines."""
    lines = text.splitlines()[1:]
    for line in lines:
        if re.match(r"(?i)\s*\.(lib|include|temp)\b", line):
            raise RunError(f"the deck holds its own '{line.strip()}', which the runner supplies")
    lines = [line for line in lines if not re.fullmatch(r"(?i)\s*\.end\s*", line)]
    body = "\n".join(lines)
    for name, value in point:
        pattern = rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)\S+[ \t]*$"
        body, count = re.subn(pattern, lambda match: f"{match[1]}{value:g}", body)
        if count != 1:
            raise RunError(f"the deck sets parameter {name} on {count} lines, not one")
    return body + "\n"


def read_figures(text, required):
    """{name: [values]} of every 'name = number' line; a required one missing or garbled fails."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*=\s*(\S.*?)\s*", line)
        if not match:
            continue
        name = match[1].lower()
        value = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
        if name in required or not math.isnan(value):
            figures.setdefault(name, []).append(value)
    for name in required:
        if name not in figures:
            raise RunError(f"figure {name} was not printed")
        if any(math.isnan(value) for value in figures[name]):
            raise RunError(f"figure {name} is not a number")
    return figures


def check_log(text, returncode, temp):
    """Raise on a failed ngspice run: exit code, error lines, or no analysis at the crossing's temperature."""
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}")
    found = [match[1].strip() for match in ERRORS.finditer(text)]
    if found:
        raise RunError("ngspice: " + "; ".join(dict.fromkeys(found[:3])))
    temperatures = re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)
    if not temperatures:
        raise RunError("the deck ran no analysis")
    if abs(float(temperatures[0]) - temp) > 0.01:
        raise RunError(f"the first analysis ran at {float(temperatures[0]):g} C, not {temp:g} C")


def load_rows(root, config_path):
    """{row name: row} from the configuration and the files that it includes."""
    rows = {}
    waiting = [Path(root) / config_path]
    while waiting:
        path = waiting.pop()
        if not path.is_file():
            raise RunError(f"configuration file {path} is missing")
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        waiting += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def judge(values, row):
    """(worst value, verdict) of one row over the values of its runs."""
    low, high = row.get("min"), row.get("max")
    if not values or any(math.isnan(value) for value in values):
        return math.nan, "failed"
    if low is None and high is None:
        return max(values, key=abs), "printed"

    def margin(value):
        return min(high - value if high is not None else math.inf, value - low if low is not None else math.inf)

    worst = min(values, key=margin)
    return worst, "met" if margin(worst) >= 0 else "missed"


def run_one(run, cells, deck, head, init, minutes, printer):
    """Compose, simulate and read one run; a failure is kept in the run."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.log", "run.sp"):
        (run.folder / old).unlink(missing_ok=True)
    log = run.folder / "run.log"
    try:
        (run.folder / ".spiceinit").write_text(init)
        (run.folder / "cells.spice").write_text(cells)
        if run.bench.command:
            printer(f"start {run.label}")
            returncode, usage = run_command(run, head, os.environ, run.bench.minutes or minutes)
            run.cpu_seconds = usage.ru_utime + usage.ru_stime
            if returncode < 0:
                raise RunError(f"the command was stopped after {run.bench.minutes or minutes} minutes")
            if returncode != 0:
                raise RunError(f"the command exited with {returncode}, see {log}")
            run.figures = read_figures(log.read_text(errors="replace"), run.bench.figures)
            shown = ", ".join(f"{name} {run.figures[name][-1]:.4g}" for name in run.bench.figures)
            printer(f"done  {run.label}: {shown} ({run.cpu_seconds:.1f} CPU s)")
            return run
        title = f"* {run.bench.name} at {run.crossing}{'' if run.temp == run.crossing.temp else f', run at {run.temp:g} C'}\n"
        (run.folder / "run.sp").write_text(title + head + ".include cells.spice\n" + deck_body(deck, run.point) + ".end\n")
        if "$ROOT" in deck:
            raise RunError("the deck names $ROOT, which the runner does not set")
        printer(f"start {run.label}")
        command = ["ngspice", "-b", "run.sp"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", *command]
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder))
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=run.folder, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment)
            timer = threading.Timer((run.bench.minutes or minutes) * 60, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        run.cpu_seconds = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        run.warnings = len(re.findall(r"(?im)^.*\bwarning\b", text))
        if process.returncode < 0:
            raise RunError(f"ngspice was stopped after {run.bench.minutes or minutes} minutes")
        check_log(text, process.returncode, run.temp)
        if run.bench.name == "fullscale_lg":
            run.figures = fullscale_figures(run.folder, run.crossing.vdd, 0.8)
        else:
            run.figures = read_figures(text, run.bench.figures)
        shown = ", ".join(f"{name} {run.figures[name][-1]:.4g}" for name in run.bench.figures)
        noted = f", {run.warnings} warning lines" if run.warnings else ""
        printer(f"done  {run.label}: {shown} ({run.cpu_seconds:.1f} CPU s{noted})")
    except (RunError, OSError) as error:
        run.failure = str(error)
        printer(f"FAIL  {run.label}: {run.failure} ({run.cpu_seconds:.1f} CPU s)")
    return run


def fingerprint(text):
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def table(results):
    """Markdown table of each row's worst figure at each crossing."""
    names = [crossing.name for crossing in CROSSINGS if crossing.name in results["crossings"]]
    lines = ["| row | figure | limit | " + " | ".join(names) + " |", "|---" * (3 + len(names)) + "|"]
    for row in results["rows"]:
        cells = []
        for name in names:
            entry = row["crossings"].get(name)
            if entry is None:
                cells.append("")
            elif entry["verdict"] == "failed":
                cells.append("run failed")
            else:
                cells.append(f"{entry['worst']:.4g} ({entry['verdict']})")
        lines.append(f"| {row['name']} | {row['figure']} | {row['limit']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return "printed"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="+", default=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--benches", nargs="+", default=[bench.name for bench in BENCHES])
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at a time, at most {MOST_JOBS}")
    parser.add_argument("--minutes", type=float, default=60, help="time limit of one run")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)

    # check the selection
    crossings = [crossing for crossing in CROSSINGS if crossing.name in args.crossings]
    benches = [bench for bench in BENCHES if bench.name in args.benches]
    unknown = set(args.crossings) - {c.name for c in crossings} | set(args.benches) - {b.name for b in benches}
    if unknown:
        parser.error(f"unknown crossing or bench: {', '.join(sorted(unknown))}")
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs is 1 to {MOST_JOBS}")

    # read the configuration and the limits
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = ROOT / args.out
    try:
        config = tomllib.loads((ROOT / CONFIG).read_text())
        rows = load_rows(ROOT, CONFIG)
        for name, (base, figure) in OWN_ROWS.items():
            if base not in rows:
                raise RunError(f"row {base} is not in {CONFIG}")
            rows[name] = dict(rows[base], name=name, figure=figure)
        missing = [name for name in ROWS if name not in rows]
        if missing:
            raise RunError(f"rows {', '.join(missing)} are not in {CONFIG}")
        owners = cell_files(ROOT, config) | top_files(ROOT)
        options = config.get("spice", {}).get("options", "")
        init = spiceinit(pdk_root)
        decks = {bench.name: bench_source(bench) for bench in benches}
        inputs = {source_name(bench): fingerprint(decks[bench.name]) for bench in benches}
        temps = {bench.name: bench_temperature(bench, rows) for bench in benches}
        cells = {}
        for bench in benches:
            texts = {path: path.read_text() for path in cells_for(decks[bench.name], owners)}
            inputs |= {str(path.relative_to(ROOT)): fingerprint(text) for path, text in texts.items()}
            cells[bench.name] = f"* Cells of bench {bench.name}\n" + "".join(text + "\n" for text in texts.values())
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    # run every bench at every crossing
    runs = []
    for crossing in crossings:
        for bench in benches:
            if bench.crossings and crossing.name not in bench.crossings:
                continue
            temp = crossing.temp if temps[bench.name] is None else temps[bench.name]
            for point in bench.points:
                folder = out / crossing.name / bench.name
                if point != ():
                    folder = folder / "_".join(f"{name}_{value:g}" for name, value in point)
                runs.append(Run(crossing, bench, point, folder, temp))
    print(f"crossings: {len(runs)} runs, {args.jobs} at a time, records in {out.relative_to(ROOT)}", flush=True)
    lock = threading.Lock()
    count = iter(range(1, 2 * len(runs) + 1))

    def printer(text):
        with lock:
            print(f"[{next(count)}/{2 * len(runs)}] {text}", flush=True)

    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_one, run, cells[run.bench.name], decks[run.bench.name],
                            header(run.crossing, options, pdk_root, run.temp), init, args.minutes, printer)
                for run in runs]
        for job in jobs:
            job.result()

    # judge the rows
    judged = []
    for name in ROWS:
        row = rows[name]
        bench, figure = row["figure"].split(".", 1)
        if bench not in {b.name for b in benches}:
            continue
        entry = {"name": name, "figure": row["figure"], "limit": limit_text(row),
                 "stretch": bool(row.get("stretch")), "crossings": {}}
        for crossing in crossings:
            mine = [run for run in runs if run.crossing == crossing and run.bench.name == bench]
            if not mine:
                continue
            values = [math.nan] if any(run.failure for run in mine) else [v for run in mine for v in run.figures.get(figure, [math.nan])]
            worst, verdict = judge(values, row)
            entry["crossings"][crossing.name] = {"worst": worst, "verdict": verdict, "values": values}
        judged.append(entry)

    # write the record
    results = {
        "command": "python3 scripts/crossings.py " + " ".join(argv if argv is not None else sys.argv[1:]),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "wall_seconds": round(time.time() - started, 1),
        "cpu_seconds": round(sum(run.cpu_seconds for run in runs), 1),
        "mismatch": "none: offset and range, which signoff runs over mismatch samples, run once at the nominal models",
        "crossings": {c.name: {"corner": str(c), "about": c.about} for c in crossings},
        "inputs": dict(sorted(inputs.items())),
        "runs": [{"run": run.label, "folder": str(run.folder.relative_to(ROOT)), "temp": run.temp,
                  "cpu_seconds": round(run.cpu_seconds, 1),
                  "warnings": run.warnings, "failure": run.failure, "figures": run.figures} for run in runs],
        "rows": judged,
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    (out / "results.md").write_text(table(results))

    # report
    print(table(results), end="")
    failed = [run for run in runs if run.failure]
    missed = [(row["name"], name) for row in judged for name, entry in row["crossings"].items() if entry["verdict"] == "missed"]
    for run in failed:
        print(f"failed run: {run.label}: {run.failure}")
    for name, crossing in missed:
        print(f"missed row: {name} at {crossing}")
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs finished, {len(missed)} rows missed, "
          f"{results['cpu_seconds']:.0f} CPU s; record in {(out / 'results.json').relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
