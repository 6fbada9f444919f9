"""Production offset trim search."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from .readout import MAX_CODE, VREF, check_code, ideal_code, lsb, transition_level

TRIM_WORDS = 32
TRIM_CENTER = 16
# trim_conversions limit of the specification; the search itself has no cap
MAX_CONVERSIONS = 12
VOTES = 5
NOMINAL_STEP = 0.9e-3
LOG_FORMAT = "slaqo-trim-log"
LOG_VERSION = 2

# a logged level matches a requested one within this many volts
LEVEL_TOLERANCE = 1e-6


class TrimSearchError(RuntimeError):
    pass


class TrimLogError(ValueError):
    """A tester log that is truncated, garbled or inconsistent with the search."""

    def __init__(self, source, line, message):
        self.source = source
        self.line = line
        super().__init__(f"{source} line {line}: {message}")


@dataclass(frozen=True)
class Conversion:
    trim: int
    level: float
    code: int


@dataclass(frozen=True)
class TrimResult:
    word: int
    negative_word: int
    positive_word: int
    tie: bool
    conversions: tuple

    @property
    def count(self):
        return len(self.conversions)


@dataclass(frozen=True)
class TrimSearch:
    """Walk to the zero crossing from the code at trim 16, then a fixed vote between its two words.

    The channel offset is taken as the level that the channel adds to its
    input, so a positive offset reads codes high. polarity is +1 when the
    offset rises with the trim word and -1 when it falls. The search ends
    after its votes whatever they say, so the count that it returns is
    exactly what the channel needed.
    """

    pedestal_code: int = 512
    vref: float = VREF
    step: float = NOMINAL_STEP
    polarity: int = 1
    votes: int = VOTES

    def __post_init__(self):
        check_code(self.pedestal_code)
        if self.pedestal_code == 0:
            raise ValueError("pedestal code 0 has no transition below it")
        if self.polarity not in (1, -1):
            raise ValueError(f"polarity {self.polarity} is not +1 or -1")
        if not 0 < self.step < 8 * lsb(self.vref):
            raise ValueError(f"trim step {self.step} V is not a plausible step")
        if isinstance(self.votes, bool) or not isinstance(self.votes, int) or not 1 <= self.votes <= 15:
            raise ValueError(f"{self.votes!r} votes is not a count in 1..15")

    @property
    def pedestal(self):
        return transition_level(self.pedestal_code, self.vref)

    def run(self, convert):
        """Search the trim word through convert(trim_word, level_v) -> code."""
        record = []
        pedestal = self.pedestal
        half_step = self.step / 2
        unit = lsb(self.vref)

        def read(trim, level):
            code = convert(trim, level)
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= MAX_CODE:
                raise TrimSearchError(f"convert({trim}, {level}) returned {code!r}, not a code")
            record.append(Conversion(trim, level, int(code)))
            return int(code)

        # Walk in rank order, where the offset rises with the rank. Each reading
        # at the pedestal closes one end of the bracket and predicts the crossing
        # from its code, so the walk ends within TRIM_WORDS readings.
        def word(rank):
            return rank if self.polarity > 0 else TRIM_WORDS - 1 - rank

        below, above = -1, TRIM_WORDS
        rank = word(TRIM_CENTER)
        while True:
            code = read(word(rank), pedestal)
            estimate = (code - self.pedestal_code + 0.5) * unit
            if code >= self.pedestal_code:
                above = rank
            else:
                below = rank
            if above - below == 1 or above == 0 or below == TRIM_WORDS - 1:
                break
            jump = round(estimate / self.step)
            if jump == 0:
                jump = 1 if code >= self.pedestal_code else -1
            rank = min(max(rank - jump, below + 1), above - 1)

        # the pair about the crossing, or the end pair when the crossing is past the range
        lower = min(max(below, 0), TRIM_WORDS - 2)
        negative_word, positive_word = word(lower), word(lower + 1)

        # vote with half-step pedestals
        # Each conversion reads the sign of the mean of the two residuals. An
        # error in the assumed step moves the two probes in opposite
        # directions, so alternating them cancels it to first order.
        probes = [(positive_word, pedestal - half_step), (negative_word, pedestal + half_step)]
        lead = 0
        for vote in range(self.votes):
            lead += 1 if read(*probes[vote % 2]) >= self.pedestal_code else -1

        if lead > 0:
            chosen, tie = negative_word, False
        elif lead < 0:
            chosen, tie = positive_word, False
        else:
            chosen = min((negative_word, positive_word), key=lambda w: (abs(w - TRIM_CENTER), w))
            tie = True
        return TrimResult(chosen, negative_word, positive_word, tie, tuple(record))

    def replay(self, conversions, source="log"):
        """Run the search against recorded conversions and return its result.

        conversions is a list of (line number, Conversion). Every request of
        the search must match the next recorded conversion, and every
        recorded conversion must be used.
        """
        position = 0
        last_line = conversions[-1][0] if conversions else 0

        def convert(trim, level):
            nonlocal position
            if position >= len(conversions):
                raise TrimLogError(source, last_line + 1,
                                   f"log ends after {position} conversions, the search needs "
                                   f"trim {trim} at {level:.7f} V next (truncated log)")
            line, conversion = conversions[position]
            if conversion.trim != trim or abs(conversion.level - level) > LEVEL_TOLERANCE:
                raise TrimLogError(source, line,
                                   f"logged trim {conversion.trim} at {conversion.level:.7f} V, "
                                   f"the search asks for trim {trim} at {level:.7f} V")
            position += 1
            return conversion.code

        result = self.run(convert)
        if position != len(conversions):
            raise TrimLogError(source, conversions[position][0],
                               "conversion after the search had finished")
        return result


# tester log

def format_log(search, result):
    """Return the tester log text of one search."""
    lines = [
        f"{LOG_FORMAT} {LOG_VERSION} pedestal_code={search.pedestal_code} vref={search.vref!r} "
        f"step={search.step!r} polarity={search.polarity:+d} votes={search.votes}",
        "# trim_word level_v code",
    ]
    lines += [f"{c.trim} {c.level:.7f} {c.code}" for c in result.conversions]
    lines.append(f"result {result.word}")
    return "\n".join(lines) + "\n"


def write_log(path, search, result):
    Path(path).write_text(format_log(search, result))


def parse_log(text, source="log"):
    """Return the search, the numbered conversions and the logged word of a tester log."""
    lines = text.splitlines()
    if not text.endswith("\n") and lines:
        raise TrimLogError(source, len(lines), "last line has no line end (truncated log)")
    numbered = [(number, line.strip()) for number, line in enumerate(lines, start=1)]
    numbered = [(n, line) for n, line in numbered if line and not line.startswith("#")]
    if not numbered:
        raise TrimLogError(source, 1, "empty log")

    search = _parse_header(*numbered[0], source)

    conversions = []
    result_word = None
    for number, line in numbered[1:]:
        if result_word is not None:
            raise TrimLogError(source, number, "line after the result line")
        fields = line.split()
        if fields[0] == "result":
            if len(fields) != 2:
                raise TrimLogError(source, number, f"result line {line!r} is not 'result WORD'")
            result_word = _parse_int(fields[1], 0, TRIM_WORDS - 1, "trim word", source, number)
            continue
        if len(fields) != 3:
            raise TrimLogError(source, number, f"expected 'trim_word level_v code', got {line!r}")
        trim = _parse_int(fields[0], 0, TRIM_WORDS - 1, "trim word", source, number)
        level = _parse_float(fields[1], -search.vref, 2 * search.vref, "level", source, number)
        code = _parse_int(fields[2], 0, MAX_CODE, "code", source, number)
        conversions.append((number, Conversion(trim, level, code)))

    if result_word is None:
        raise TrimLogError(source, numbered[-1][0] + 1, "no result line (truncated log)")
    return search, conversions, result_word


def read_log(path):
    """Return the trim word of a recorded search, checked by replaying the search."""
    path = Path(path)
    search, conversions, logged_word = parse_log(path.read_text(), source=str(path))
    result = search.replay(conversions, source=str(path))
    if result.word != logged_word:
        raise TrimLogError(str(path), conversions[-1][0] + 1,
                           f"logged result {logged_word}, the recorded conversions give {result.word}")
    return result.word


def _parse_header(number, line, source):
    fields = line.split()
    if len(fields) < 2 or fields[0] != LOG_FORMAT:
        raise TrimLogError(source, number, f"first line does not name the format {LOG_FORMAT}")
    if fields[1] != str(LOG_VERSION):
        raise TrimLogError(source, number, f"format version {fields[1]} is not {LOG_VERSION}")
    settings = {}
    for field in fields[2:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise TrimLogError(source, number, f"header field {field!r} is not key=value")
        settings[key] = value
    wanted = {"pedestal_code", "vref", "step", "polarity", "votes"}
    if set(settings) != wanted:
        raise TrimLogError(source, number, f"header has {sorted(settings)}, expected {sorted(wanted)}")
    try:
        return TrimSearch(pedestal_code=int(settings["pedestal_code"]), vref=float(settings["vref"]),
                          step=float(settings["step"]), polarity=int(settings["polarity"]),
                          votes=int(settings["votes"]))
    except ValueError as error:
        raise TrimLogError(source, number, f"bad header: {error}") from None


def _parse_int(text, low, high, name, source, number):
    try:
        value = int(text)
    except ValueError:
        raise TrimLogError(source, number, f"{name} {text!r} is not an integer") from None
    if not low <= value <= high:
        raise TrimLogError(source, number, f"{name} {value} is outside {low}..{high}")
    return value


def _parse_float(text, low, high, name, source, number):
    try:
        value = float(text)
    except ValueError:
        raise TrimLogError(source, number, f"{name} {text!r} is not a number") from None
    if not math.isfinite(value) or not low <= value <= high:
        raise TrimLogError(source, number, f"{name} {text} V is outside {low}..{high} V")
    return value


# channels for the search

class TableChannel:
    """Channel with an offset per trim word, for synthetic tests and the model.

    offsets holds the channel offset in volts for trim words 0..31. noise is
    the input-referred noise in volts, drawn from a seeded generator.
    """

    def __init__(self, offsets, noise=0.0, seed=1, vref=VREF):
        self.offsets = np.asarray(offsets, dtype=float)
        if self.offsets.shape != (TRIM_WORDS,):
            raise ValueError(f"expected {TRIM_WORDS} offsets, got shape {self.offsets.shape}")
        self.noise = noise
        self.vref = vref
        self.generator = np.random.default_rng(seed)
        self.conversions = 0

    @classmethod
    def linear(cls, offset, step=NOMINAL_STEP, polarity=1, **options):
        """Channel whose offset at trim 16 is offset and which moves by step per word."""
        words = np.arange(TRIM_WORDS)
        return cls(offset + polarity * step * (words - TRIM_CENTER), **options)

    def __call__(self, trim, level):
        self.conversions += 1
        noise = self.generator.normal(0.0, self.noise) if self.noise > 0 else 0.0
        return ideal_code(level + self.offsets[trim] + noise, self.vref)


def fit_trim_table(offsets):
    """Fit offset against trim word; return (step, polarity, offset at trim 16)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (TRIM_WORDS,):
        raise ValueError(f"expected {TRIM_WORDS} offsets, got shape {offsets.shape}")
    fit = stats.linregress(np.arange(TRIM_WORDS) - TRIM_CENTER, offsets)
    if fit.slope == 0:
        raise ValueError("offset does not move with the trim word")
    return abs(fit.slope), int(np.sign(fit.slope)), fit.intercept


# words whose offsets give every word by superposition: mid code, and mid code with one bit changed
BIT_WORDS = (TRIM_CENTER, *(TRIM_CENTER ^ (1 << bit) for bit in range(5)))


def trim_bit_weights(offsets):
    """The change in offset that setting each trim bit makes, from the offsets at BIT_WORDS.

    Bit 4 is read from words 0 and 16, and bits 0 to 3 from 16 plus the bit
    against 16.
    """
    missing = [word for word in BIT_WORDS if word not in offsets]
    if missing:
        raise ValueError(f"offsets of trim words {missing} are missing")
    centre = offsets[TRIM_CENTER]
    weights = []
    for bit in range(5):
        other = offsets[TRIM_CENTER ^ (1 << bit)]
        weights.append(centre - other if (TRIM_CENTER >> bit) & 1 else other - centre)
    return weights


def table_from_bit_words(offsets):
    """Offset of every trim word from the offsets at BIT_WORDS, one weight per trim bit."""
    weights = trim_bit_weights(offsets)
    base = offsets[TRIM_CENTER] - weights[4]
    table = [base + sum(weight for bit, weight in enumerate(weights) if (word >> bit) & 1) for word in range(TRIM_WORDS)]
    return np.array(table)
