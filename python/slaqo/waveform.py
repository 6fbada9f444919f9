"""Reading ngspice wrdata tables."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform table that is missing, short or unreadable."""


def read_wrdata(path, required=()):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short for a waveform")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}:1: header must start with 'time', found {lines[0][:60]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    data = {_short(name): table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in data]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    return data


def _short(name):
    # v(xdut.vcm) -> xdut.vcm
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def at(data, name, time):
    """Value of a column at the given times, by linear interpolation."""
    return np.interp(time, data["time"], data[name])


def crossings(data, name, level, rising=True):
    """Times at which a column crosses level in one direction."""
    time = data["time"]
    value = data[name] - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
