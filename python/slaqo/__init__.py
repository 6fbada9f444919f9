"""Slaqo readout and trim procedure."""

from .readout import (
    BITS,
    CODES,
    MAX_CODE,
    VREF,
    Word,
    code_to_level,
    ideal_code,
    lsb,
    parse_word,
    transition_level,
)
from .trim import (
    MAX_CONVERSIONS,
    NOMINAL_STEP,
    TRIM_CENTER,
    TRIM_WORDS,
    Conversion,
    TableChannel,
    TrimLogError,
    TrimResult,
    TrimSearch,
    TrimSearchError,
    fit_trim_table,
    format_log,
    parse_log,
    read_log,
    write_log,
)
