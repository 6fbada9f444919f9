"""Pieces shared by the whole-circuit decks."""

import os
import re
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

from .frames import DOUT_BITS

FRAME_NS = 1000.0
FIRST_FRAME_NS = 250.0
INPUT_CHANGE_NS = 600.0

# transient settings of every co-simulated whole-circuit deck (doc/convergence.rst)
TRAN_STEP = "1n"
RELTOL = "1e-5"

LEAF_CELLS = ["range_latch", "sampler", "capdac", "comparator", "bias", "vcm", "decap"]
COSIM_VIEW = "sar_logic_cosim"
COSIM_NETLIST = "build/logic/sar_logic_cosim.spice"
TOP_LEVELS = {"sar_logic": ("cells/slaqo_top.spice", "slaqo"), COSIM_VIEW: ("cells/slaqo_cosim.spice", "slaqo_cosim")}

KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


def signoff_float(name):
    """A number that signoff sets in the environment; a missing one is an error."""
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"environment variable {name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"environment variable {name} is {text!r}, not a number") from None


class BenchSetting(NamedTuple):
    folder: Path
    header: str
    netlist: str
    vdd: float
    vref: float


def bench_setting():
    """The run folder, header, netlist, supply and reference that signoff gives a command bench.

    It also writes the run folder's .spiceinit.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    setting = BenchSetting(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           signoff_float("SIGNOFF_VDD"), signoff_float("SIGNOFF_VREF"))
    write_spiceinit(folder)
    return setting


def signoff_seed():
    """The mismatch sample's seed, 0 for the nominal run, where signoff leaves SIGNOFF_SEED empty."""
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise BenchError("environment variable SIGNOFF_SEED is not set")
    if text == "":
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"environment variable SIGNOFF_SEED is {text!r}, not an integer") from None


def corner_header(corner, pdk_root):
    """Model sections, temperature and supplies of one corner of the limits file."""
    process = corner.get("process", "tt")
    models = Path(pdk_root) / MODELS
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vref={corner['params']['vref']}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def pwl(values, default):
    """PWL text for one input, one value per frame, moved after each sampling instant."""
    if all(value == values[0] for value in values):
        return f"dc {default:.7g}"
    points = [f"0 {values[0]:.7g}"]
    for index in range(1, len(values)):
        change = FIRST_FRAME_NS + (index - 1) * FRAME_NS + INPUT_CHANGE_NS
        points.append(f"{change:.1f}n {values[index - 1]:.7g}")
        points.append(f"{change + 1:.1f}n {values[index]:.7g}")
    return "pwl(" + " ".join(points) + ")"


def trim_sources(word, vdd):
    lines = []
    for bit in range(4, -1, -1):
        level = vdd if (word >> bit) & 1 else 0.0
        lines.append(f"vtrim{bit} src_trim{bit} 0 dc {level:.4g}")
    return lines


def dut_lines(root, view=COSIM_VIEW):
    """Include of the top level for a logic view, the bench sources and the macro itself."""
    top_file, top = TOP_LEVELS[view]
    return [
        f".include {root}/cells/slaqo.spice",
        f".include {root}/{top_file}",
        f".include {root}/benches/sources.inc",
        "xdut vdda vddd 0 vref vin_hg vin_lg vthresh clk rst_n start trim4 trim3 trim2 trim1 trim0",
        "+ " + " ".join(DOUT_BITS) + f" valid {top}",
    ]


def transient_lines(end_ns, step=TRAN_STEP, reltol=RELTOL):
    """Solver settings and the transient of a co-simulated whole-circuit deck."""
    return [f".option method=gear reltol={reltol} klu", f".tran {step} {end_ns:.0f}n"]


def control_start():
    """First lines of .control: one thread, and trtol kept at 7 beside the XSPICE devices."""
    return [".control", "set num_threads=1", "set xtrtol=7"]


def run_ngspice(deck, folder, label=None, end_ns=None):
    """Run one deck in batch mode and return its output; a failed run raises.

    With a label, the simulated time is reported once per frame as the run goes.
    """
    log = folder / (Path(deck).stem + ".log")
    process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = []
    reported = 0.0
    started = time.monotonic()
    for chunk in iter(lambda: process.stdout.read(4096), ""):
        output.append(chunk)
        if label is None:
            continue

        # read the last complete progress value, which may straddle two chunks
        recent = "".join(output[-2:])[-4096:]
        values = re.findall(r"Reference value :\s*([-+0-9.eE]+)\s", recent)
        if values:
            simulated = 1e9 * float(values[-1])
            if simulated >= reported + FRAME_NS or (reported == 0.0 and simulated >= FIRST_FRAME_NS):
                reported = simulated
                total = f" of {end_ns / 1000:.2f}" if end_ns else ""
                print(f"{label}: {simulated / 1000:.2f}{total} us simulated, {time.monotonic() - started:.0f} s",
                      flush=True)
    process.wait()
    text = "".join(output)
    log.write_text(text)
    if process.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses|[Tt]imestep too small",
                                            text, re.M):
        raise BenchError(f"ngspice failed on {Path(deck).name}, see {log}")
    return text
