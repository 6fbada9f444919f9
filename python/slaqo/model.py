"""Real-number model of the macro in Icarus."""

import dataclasses
import math
import numbers
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .readout import BITS, VREF, parse_word
from .trim import TRIM_WORDS

# The project's root is the working folder, as for every bench: signoff plants a fault in a copy
# of the project and runs there, while the installed package may point at another checkout.
ROOT = Path.cwd()
MODEL_DIR = ROOT / "model"

# the package first, the top last
MODEL_SOURCES = [MODEL_DIR / name for name in (
    "slaqo_params.sv",
    "range_comparator.sv",
    "sampler.sv",
    "binary_dac.sv",
    "comparator.sv",
    "slaqo_model.sv",
)]

LOGIC_VIEWS = {
    "rtl": ROOT / "rtl" / "sar_logic.sv",
    "gates": ROOT / "build" / "logic" / "sar_logic.v",
}

MAX_SEED = 2**31 - 1
VDDA = 1.2
VTHRESH = 0.6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d{1,12}")

# $error, $fatal and vvp's own errors; any of them voids the run
ERROR_TEXT = re.compile(r"^\s*(ERROR|FATAL|Error|error)\b|VVP error")

SCALARS = ("vref", "comparator_noise", "sampling_noise", "decision_memory", "range_offset", "range_noise", "track_tau")
NONNEGATIVE = ("comparator_noise", "sampling_noise", "range_noise", "track_tau")


class ParamsError(ValueError):
    def __init__(self, source, line, message):
        self.source = source
        self.line = line
        self.message = message
        where = f"{source} line {line}" if line else str(source)
        super().__init__(f"{where}: {message}")


class ModelError(RuntimeError):
    pass


def _number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"value '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"value '{text}' is not finite")
    return value


def _integer(text, what):
    if not INTEGER.fullmatch(text):
        raise ValueError(f"{what} '{text}' is not an integer")
    return int(text)


@dataclass
class Params:
    """Model parameters, volts and seconds, as in the parameter file."""

    vref: float
    dac_weight: list
    trim_offset: list
    decision_memory: float
    comparator_noise: float = 0.0
    sampling_noise: float = 0.0
    range_offset: float = 0.0
    range_noise: float = 0.0
    track_tau: float = 0.0
    seed: int = 1

    def __post_init__(self):
        try:
            self.dac_weight = [float(value) for value in self.dac_weight]
            self.trim_offset = [float(value) for value in self.trim_offset]
        except (TypeError, ValueError):
            raise ParamsError("params", None, "a DAC weight or trim offset is not a number") from None
        if isinstance(self.seed, numbers.Integral) and not isinstance(self.seed, bool):
            self.seed = int(self.seed)
        self.check()

    @classmethod
    def ideal(cls, vref=VREF):
        """Binary weights of vref, no offset, no memory, no noise, instant tracking."""
        return cls(vref=vref,
                   dac_weight=[vref * 2**k / 2**BITS for k in range(BITS)],
                   trim_offset=[0.0] * TRIM_WORDS,
                   decision_memory=0.0)

    def check(self, source="params"):
        """Raise ParamsError unless every value is one the model accepts."""
        try:
            if len(self.dac_weight) != BITS:
                raise ValueError(f"{len(self.dac_weight)} DAC weights, expected {BITS}")
            if len(self.trim_offset) != TRIM_WORDS:
                raise ValueError(f"{len(self.trim_offset)} trim offsets, expected {TRIM_WORDS}")
            values = [self.vref, *self.dac_weight, *self.trim_offset, self.comparator_noise,
                      self.sampling_noise, self.decision_memory, self.range_offset, self.range_noise, self.track_tau]
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise ValueError("a value is not a finite number")
            if self.vref <= 0:
                raise ValueError("vref must be positive")
            if min(self.dac_weight) <= 0:
                raise ValueError("dac_weight must be positive")
            for name in NONNEGATIVE:
                if getattr(self, name) < 0:
                    raise ValueError(f"{name} is negative")
            if isinstance(self.seed, bool) or not isinstance(self.seed, int) \
                    or not 0 <= self.seed <= MAX_SEED:
                raise ValueError(f"seed {self.seed!r} is not an integer in 0..{MAX_SEED}")
        except ValueError as error:
            raise ParamsError(source, None, str(error)) from None

    def lsb(self):
        return self.vref / 2**BITS

    def format(self):
        self.check()
        lines = [f"vref {float(self.vref)!r}"]
        lines += [f"dac_weight {k} {float(weight)!r}" for k, weight in enumerate(self.dac_weight)]
        lines += [f"trim_offset {word} {float(offset)!r}" for word, offset in enumerate(self.trim_offset)]
        lines += [f"{name} {float(getattr(self, name))!r}" for name in SCALARS[1:]]
        lines.append(f"seed {self.seed}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.format())

    @classmethod
    def read(cls, path):
        return cls.parse(Path(path).read_text(), source=str(path))

    @classmethod
    def parse(cls, text, source="params"):
        """Read parameter text strictly: every entry exactly once, nothing else."""
        values = {}
        dac_weight = {}
        trim_offset = {}
        for number, line in enumerate(text.splitlines(), start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            name = fields[0]
            try:
                if name in ("dac_weight", "trim_offset"):
                    if len(fields) != 3:
                        raise ValueError(f"expected '{name} INDEX VOLTS'")
                    index = _integer(fields[1], "index")
                    value = _number(fields[2])
                    if name == "dac_weight":
                        if not 0 <= index < BITS:
                            raise ValueError(f"bit {fields[1]} is outside 0..{BITS - 1}")
                        if index in dac_weight:
                            raise ValueError(f"dac_weight {fields[1]} is repeated")
                        if value <= 0:
                            raise ValueError("dac_weight must be positive")
                        dac_weight[index] = value
                    else:
                        if not 0 <= index < TRIM_WORDS:
                            raise ValueError(f"trim word {fields[1]} is outside 0..{TRIM_WORDS - 1}")
                        if index in trim_offset:
                            raise ValueError(f"trim_offset {fields[1]} is repeated")
                        trim_offset[index] = value
                    continue
                if len(fields) != 2:
                    raise ValueError(f"expected '{name} VALUE'")
                if name == "seed":
                    if name in values:
                        raise ValueError("seed is repeated")
                    if not INTEGER.fullmatch(fields[1]) or not 0 <= int(fields[1]) <= MAX_SEED:
                        raise ValueError(f"seed '{fields[1]}' is not an integer in 0..{MAX_SEED}")
                    values[name] = int(fields[1])
                    continue
                if name not in SCALARS:
                    raise ValueError(f"unknown parameter '{name}'")
                value = _number(fields[1])
                if name in values:
                    raise ValueError(f"{name} is repeated")
                if name == "vref" and value <= 0:
                    raise ValueError("vref must be positive")
                if name in NONNEGATIVE and value < 0:
                    raise ValueError(f"{name} is negative")
                values[name] = value
            except ValueError as error:
                raise ParamsError(source, number, str(error)) from None

        # every entry must be present
        missing = ["vref"] if "vref" not in values else []
        missing += [f"dac_weight {k}" for k in range(BITS) if k not in dac_weight]
        missing += [f"trim_offset {w}" for w in range(TRIM_WORDS) if w not in trim_offset]
        missing += [name for name in (*SCALARS[1:], "seed") if name not in values]
        if missing:
            raise ParamsError(source, None, f"{missing[0]} is missing")
        try:
            return cls(dac_weight=[dac_weight[k] for k in range(BITS)],
                       trim_offset=[trim_offset[w] for w in range(TRIM_WORDS)], **values)
        except ParamsError as error:
            raise ParamsError(source, None, error.message) from None


# Icarus runs

def cell_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [verilog / "sg13g2_stdcell.v", verilog / "sg13g2_udp.v"]


def logic_source(view):
    """Return the sar_logic source of a view name, or the path given."""
    source = LOGIC_VIEWS.get(view, Path(view))
    if not source.is_file():
        hint = " (make logic writes it)" if view == "gates" else ""
        raise ModelError(f"logic view {view}: {source} does not exist{hint}")
    return source


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_bench(top, bench, work, view="rtl"):
    """Compile a bench around the model and one view of sar_logic; return the vvp file."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    output = work / f"{top}.vvp"
    log = work / f"{top}.iverilog.log"
    sources = [*MODEL_SOURCES, Path(bench), logic_source(view), *cell_models()]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source} does not exist")
    command = [_tool("iverilog"), "-g2012", "-s", top, "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed on {top} ({view}), see {log}:\n"
                         + _tail(result.stdout + result.stderr))
    return output


def run_vvp(vvp, arguments, log):
    """Run a compiled bench; return its output, or raise if it failed or printed an error."""
    command = [_tool("vvp"), "-n", str(vvp), *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise ModelError(f"vvp {Path(vvp).name} exited with {result.returncode}, see {log}:\n" + _tail(text))
    errors = [line for line in text.splitlines() if ERROR_TEXT.search(line)]
    if errors:
        raise ModelError(f"vvp {Path(vvp).name} printed an error, see {log}:\n" + "\n".join(errors[:5]))
    return text


def _tail(text, lines=12):
    kept = [line for line in text.splitlines() if "sorry: ifnone" not in line]
    return "\n".join(kept[-lines:])


def _frame_line(frame, index):
    try:
        vin_hg, vin_lg, vthresh, trim = frame
    except (TypeError, ValueError):
        raise ValueError(f"frame {index} is not (vin_hg, vin_lg, vthresh, trim)") from None
    levels = [float(vin_hg), float(vin_lg), float(vthresh)]
    if not all(math.isfinite(level) for level in levels):
        raise ValueError(f"frame {index} has a level that is not finite")
    if isinstance(trim, bool) or int(trim) != trim or not 0 <= trim < TRIM_WORDS:
        raise ValueError(f"frame {index}: trim word {trim!r} is outside 0..{TRIM_WORDS - 1}")
    return f"{levels[0]!r} {levels[1]!r} {levels[2]!r} {int(trim)}"


class Model:
    """The model compiled once in work, converting batches of frames in one vvp run each.

    params is a Params, or the path of a parameter file that the model reads
    as it stands (a seed given to convert goes through Params.read instead).
    view names the sar_logic view (rtl, gates) or gives a source file.
    """

    def __init__(self, work, params=None, view="rtl"):
        self.work = Path(work)
        self.params = params if params is not None else Params.ideal()
        self.view = view
        self.runs = 0
        self.vvp = compile_bench("tb_convert", MODEL_DIR / "tb_convert.sv", self.work, view)

    def convert(self, frames, seed=None):
        """Convert (vin_hg, vin_lg, vthresh, trim) frames back to back; return their Words."""
        frames = list(frames)
        if not frames:
            raise ValueError("no frames to convert")
        lines = [_frame_line(frame, index) for index, frame in enumerate(frames)]

        frames_path = self.work / "frames.txt"
        out_path = self.work / "words.txt"
        if seed is None and not isinstance(self.params, Params):
            params_path = Path(self.params).resolve()
        else:
            params = self.params if isinstance(self.params, Params) else Params.read(self.params)
            if seed is not None:
                params = dataclasses.replace(params, seed=seed)
            params_path = self.work / "params.txt"
            params.write(params_path)
        frames_path.write_text("\n".join(lines) + "\n")
        out_path.unlink(missing_ok=True)

        self.runs += 1
        text = run_vvp(self.vvp, [f"+params={params_path}", f"+frames={frames_path}", f"+out={out_path}"],
                       self.work / "tb_convert.log")
        if f"tb_convert: {len(frames)} frames, {len(frames)} words" not in text:
            raise ModelError(f"tb_convert did not report {len(frames)} words:\n" + _tail(text))
        return read_words(out_path, len(frames))


def read_words(path, count):
    """Read the words that tb_convert wrote; there must be exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} words, expected {count}")
    words = []
    for number, line in enumerate(lines, start=1):
        try:
            words.append(parse_word(line))
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {error}") from None
    return words


@dataclass
class ModelChannel:
    """Channel on the model for TrimSearch.run, one vvp run a conversion.

    The level goes to vin_hg for the HG path. For the LG path vin_hg is held
    at vdda and the level goes to vin_lg. Each conversion runs with its own
    seed (the parameters' seed plus the count so far), so that repeated
    conversions draw fresh noise.
    """

    model: Model
    path: str = "hg"
    vthresh: float = VTHRESH
    vdda: float = VDDA
    conversions: int = field(default=0, init=False)
    base_seed: int = field(default=None, init=False, repr=False)

    def __post_init__(self):
        if self.path not in ("hg", "lg"):
            raise ValueError(f"path {self.path!r} is not hg or lg")

    def __call__(self, trim, level):
        if self.path == "hg":
            frame = (level, 0.0, self.vthresh, trim)
        else:
            frame = (self.vdda, level, self.vthresh, trim)
        if self.base_seed is None:
            params = self.model.params
            self.base_seed = (params if isinstance(params, Params) else Params.read(params)).seed
        seed = (self.base_seed + self.conversions) % (MAX_SEED + 1)
        (word,) = self.model.convert([frame], seed=seed)
        self.conversions += 1
        if word.range_flag != (self.path == "lg"):
            raise ModelError(f"conversion of {level} V on the {self.path} path came back with "
                             f"range flag {word.range_flag}")
        return word.code


def channel(model, path="hg", vthresh=VTHRESH):
    """Return a callable channel(trim, level) -> code on the model."""
    return ModelChannel(model, path=path, vthresh=vthresh)
