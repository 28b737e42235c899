"""Reading the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class WaveformError(Exception):
    """A waveform file is missing, empty or garbled."""


def finite(text, where):
    """A finite number from its text, or an error that says where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, scale="time"):
    """Return (names, columns) of one wrdata table; the first column is the scale, time unless named."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = lines[0]
    if scale is not None and names[0] != scale:
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not {scale}")

    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields where {len(names)} are named")
        for column, field in zip(columns, fields):
            column.append(finite(field, f"{path}, line {number}"))

    # ngspice can write one time point twice where it cuts its step, and the later sample stands.
    swept = columns[0]
    if any(later < earlier for earlier, later in zip(swept, swept[1:])):
        raise WaveformError(f"{path}: {names[0]} does not increase")
    kept = [index for index in range(len(swept)) if index + 1 == len(swept) or swept[index + 1] != swept[index]]
    columns = [[column[index] for index in kept] for column in columns]
    if len(kept) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return names, columns
