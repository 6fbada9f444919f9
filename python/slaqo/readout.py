"""Code readout."""

from typing import NamedTuple

import numpy as np

VREF = 0.8
BITS = 10
CODES = 1 << BITS
MAX_CODE = CODES - 1
WORD_BITS = BITS + 1

# A level computed as k LSB in floating point can land a few ulp below the
# transition of code k. Levels within this fraction of an LSB below a
# transition are counted as on it, so that k LSB always reads code k.
TRANSITION_GUARD = 1e-9


class Word(NamedTuple):
    range_flag: int
    code: int


def lsb(vref=VREF):
    return vref / CODES


def ideal_code(level, vref=VREF):
    """Return floor(1024 level / vref) clamped to 0..1023."""
    scaled = np.asarray(level, dtype=float) * CODES / vref
    code = np.clip(np.floor(scaled + TRANSITION_GUARD), 0, MAX_CODE).astype(int)
    return int(code) if code.ndim == 0 else code


def transition_level(code, vref=VREF):
    """Return the input level at which code begins."""
    check_code(code)
    return code * lsb(vref)


def code_to_level(code, vref=VREF):
    """Return the level at the centre of code."""
    check_code(code)
    return (code + 0.5) * lsb(vref)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code {code!r} is not an integer")
    if not 0 <= code <= MAX_CODE:
        raise ValueError(f"code {code} is outside 0..{MAX_CODE}")


def parse_word(word):
    """Split an 11-bit output word into the range flag (dout[10]) and the code."""
    if isinstance(word, str):
        text = word.strip().replace("_", "")
        if len(text) != WORD_BITS or set(text) - {"0", "1"}:
            raise ValueError(f"word {word!r} is not {WORD_BITS} binary digits")
        word = int(text, 2)
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise ValueError(f"word {word!r} is not an integer or a bit string")
    if not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"word {word} is outside 0..{(1 << WORD_BITS) - 1}")
    return Word(range_flag=int(word) >> BITS, code=int(word) & MAX_CODE)
