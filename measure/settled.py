"""Release and late current of the lv benches, with the shunt judged against its settled current.

The lv shunt leaks microamperes at the fast hot corner, so these figures take the shunt's current
where the clamp is settled, plus TOLERANCE_A, in place of an absolute 1 uA.
"""

import math
import sys
from pathlib import Path

from measure import post
from measure.waveform import WaveformError, read_table

TOLERANCE_A = 1e-6
RAIL_BAND = 0.01
SETTLED_S = 5e-6
LATE_S = 2e-6
HOLD_LEVEL = 0.9

SHUNT_COLUMNS = ["time", "v(vdd)", "ishunt"]
WINDOW_COLUMNS = ["time", "v(vdd)", "v(xdut.det)", "ishunt"]


def read_sequence(path, names):
    """The times and levels that a deck wrote as 'name = number' lines, for the given names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such sequence file")

    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise WaveformError(f"{path}, line {number}: {line.strip()!r} is not 'name = number'")
        found[name.strip()] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_run(folder, stem, columns, names):
    """The columns of a run's table STEM_shunt.txt and the values of its STEM_sequence.txt.

    The table must hold the named columns in that order and reach the sequence's stop, so a
    table cut short at a line end fails too.
    """
    folder = Path(folder)
    sequence = read_sequence(folder / f"{stem}_sequence.txt", [*names, "stop"])
    path = folder / f"{stem}_shunt.txt"
    found, data = read_table(path)
    if found != columns:
        raise WaveformError(f"{path} holds {found}, not {columns}")
    time = data[0]
    if abs(time[-1] - sequence["stop"]) > 1e-3 * sequence["stop"]:
        raise WaveformError(f"{path} ends at {time[-1]:g} s, not at the run's stop of {sequence['stop']:g} s")
    return data, sequence


def value_at(time, values, moment):
    """values at the moment, interpolated between the samples on either side."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s lies outside the waveform's {time[0]:g} to {time[-1]:g} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            before, after = time[index - 1], time[index]
            share = (moment - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settled_reference(time, rail, shunt, level, start, stop):
    """The shunt's current at stop, where the run is settled from start to stop; None where it is not.

    Settled means that the rail stays within RAIL_BAND of level and the shunt within TOLERANCE_A
    of its current at stop, at every sample of the window and at both of its ends.
    """
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the settled window {start:g} to {stop:g} s does not fit the run's {time[0]:g} to {time[-1]:g} s")
    inside = [index for index in range(len(time)) if start < time[index] < stop]
    rails = [value_at(time, rail, start), *(rail[index] for index in inside), value_at(time, rail, stop)]
    shunts = [value_at(time, shunt, start), *(shunt[index] for index in inside), value_at(time, shunt, stop)]

    reference = shunts[-1]
    if any(abs(value - level) > RAIL_BAND * level for value in rails):
        return None
    if any(abs(value - reference) > TOLERANCE_A for value in shunts):
        return None
    return reference


def settled_from(time, values, low, high, start):
    """The time from which values stay within low to high, searched from start; None if the last sample is outside.

    The time is that of the last crossing into the band, interpolated; start where the values
    never leave it.
    """
    first = next((index for index in range(len(time)) if time[index] >= start), None)
    if first is None:
        raise WaveformError(f"the waveform ends at {time[-1]:g} s, before {start:g} s")
    outside = [index for index in range(first, len(time)) if not low <= values[index] <= high]
    if not outside:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        return None

    bound = high if values[last] > high else low
    share = (bound - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last])


def first_rise(time, values, level, start):
    """The time of the first rise of values through level at or after start; start if they already stand at or above it."""
    if value_at(time, values, start) >= level:
        return start
    previous = start, value_at(time, values, start)
    for moment, value in zip(time, values):
        if moment <= start:
            continue
        if value >= level:
            share = (level - previous[1]) / (value - previous[1])
            return previous[0] + share * (moment - previous[0])
        previous = moment, value
    return None


def unsettled(message):
    """Say why no figure is printed; the row then finds no value and fails."""
    print(message, file=sys.stderr)
    return {}


def step_figures(folder):
    """late_shunt_ua of the supply step: the shunt from 2 us after each edge on, less its settled current before the step."""
    (time, rail, shunt), sequence = read_run(folder, "lv_step", SHUNT_COLUMNS, ["rise", "fall", "edge", "level"])
    rise, fall, edge, stop = sequence["rise"], sequence["fall"], sequence["edge"], sequence["stop"]
    if not rise + edge + LATE_S < fall < fall + edge + LATE_S < stop:
        raise WaveformError(f"the step's edges at {rise:g} and {fall:g} s leave no 2 us after either before {stop:g} s")

    reference = settled_reference(time, rail, shunt, sequence["level"], rise - SETTLED_S, rise)
    if reference is None:
        return unsettled("the rail or the shunt still moves in the 5 us before the step, so it has no settled current")

    excess = []
    for begin, end in ((rise + edge + LATE_S, fall), (fall + edge + LATE_S, stop)):
        window = [shunt[index] for index in range(len(time)) if begin <= time[index] <= end]
        window += [value_at(time, shunt, begin), value_at(time, shunt, end)]
        excess.append(max(window) - reference)
    return {"settled_shunt_ua": reference * 1e6, "late_shunt_ua": max(excess) * 1e6}


def powered_figures(folder):
    """release_us of the zap onto a powered rail, where the run has settled over its last 5 us."""
    (time, rail, shunt), sequence = read_run(folder, "hbm_powered", SHUNT_COLUMNS, ["zap", "level"])
    zap, level, stop = sequence["zap"], sequence["level"], sequence["stop"]

    reference = settled_reference(time, rail, shunt, level, zap - SETTLED_S, zap)
    if reference is None:
        return unsettled("the rail or the shunt still moves in the 5 us before the zap, so it has no settled current")

    rail_settled = settled_from(time, rail, (1 - RAIL_BAND) * level, (1 + RAIL_BAND) * level, zap)
    shunt_settled = settled_from(time, shunt, reference - TOLERANCE_A, reference + TOLERANCE_A, zap)
    if rail_settled is None or shunt_settled is None or max(rail_settled, shunt_settled) > stop - SETTLED_S:
        return unsettled("the rail or the shunt leaves its settled band in the last 5 us of the run, so the clamp has not released")
    return {"settled_shunt_ua": reference * 1e6, "release_us": (max(rail_settled, shunt_settled) - zap) * 1e6}


def window_figures(folder):
    """on_ns and release_us of the rail edge from an unpowered rail, where the run has settled over its last 5 us.

    The hold ends where the rail first rises through HOLD_LEVEL of the supply after the start.
    The release is the time from which the rail stays above that level and the shunt within
    TOLERANCE_A above its settled current. A rail that starts unpowered has no settled current
    before the edge, so the shunt's current at the end of the run stands in for it.
    """
    (time, rail, det, shunt), sequence = read_run(folder, "lv_window", WINDOW_COLUMNS, ["start", "level"])
    start, level, stop = sequence["start"], sequence["level"], sequence["stop"]

    reference = settled_reference(time, rail, shunt, level, stop - SETTLED_S, stop)
    if reference is None:
        return unsettled("the rail or the shunt still moves in the last 5 us of the run, so the clamp has not released")

    # A run settled over its last 5 us has its rail and shunt in these bands there.
    hold = first_rise(time, rail, HOLD_LEVEL * level, start)
    rail_settled = settled_from(time, rail, HOLD_LEVEL * level, math.inf, start)
    shunt_settled = settled_from(time, shunt, -math.inf, reference + TOLERANCE_A, start)
    return {
        "settled_shunt_ua": reference * 1e6,
        "on_ns": hold * 1e9,
        "release_us": max(rail_settled, shunt_settled) * 1e6,
        "release_lag_v": value_at(time, rail, hold) - value_at(time, det, hold),
    }


def disable_figures(folder):
    """off_ns of the rail edge with EN held low: the time from which the shunt stays within 1 uA above its settled current.

    As in the window, the shunt's current at the end of a run that has settled over its last
    5 us is its settled current. A shunt that never rises above that band gives 0.
    """
    (time, rail, shunt), sequence = read_run(folder, "lv_disable", SHUNT_COLUMNS, ["level"])
    stop = sequence["stop"]

    reference = settled_reference(time, rail, shunt, sequence["level"], stop - SETTLED_S, stop)
    if reference is None:
        return unsettled("the rail or the shunt still moves in the last 5 us of the run, so the shunt has not released")

    off = settled_from(time, shunt, -math.inf, reference + TOLERANCE_A, 0.0)
    return {"settled_shunt_ua": reference * 1e6, "off_ns": off * 1e9}


BENCHES = {"step": step_figures, "powered": powered_figures, "window": window_figures, "disable": disable_figures}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.settled {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    return post.main(arguments[1:], BENCHES[arguments[0]], f"measure.settled {arguments[0]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
