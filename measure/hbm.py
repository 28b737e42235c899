"""Finger balance and hand-over ringing of the HBM zap, from the hbm bench's waveforms."""

import re
import sys
from pathlib import Path

from measure import post
from measure.waveform import WaveformError, read_table

RING_PROMINENCE_V = 0.05


def finger_spread_pct(finger_currents):
    """Largest deviation of a finger from the finger mean, in percent, at the peak of their sum.

    finger_currents holds one sequence per finger, all on the same time points.
    """
    if len(finger_currents) < 2:
        raise WaveformError("finger spread needs at least two fingers")
    length = len(finger_currents[0])
    if length == 0 or any(len(finger) != length for finger in finger_currents):
        raise WaveformError("finger waveforms differ in length or are empty")

    totals = [sum(sample) for sample in zip(*finger_currents)]
    peak = max(range(length), key=totals.__getitem__)
    mean = totals[peak] / len(finger_currents)
    if mean <= 0:
        raise WaveformError(f"mean finger current at the peak is {mean:g} A, so the shunt never conducted")

    return max(abs(finger[peak] - mean) for finger in finger_currents) / mean * 100


def prominences(values):
    """Indices and prominences of the local maxima of values, ends excluded."""
    # Plateaus count once, at their first point.
    points = [0]
    for index in range(1, len(values)):
        if values[index] != values[points[-1]]:
            points.append(index)

    peaks = []
    for position in range(1, len(points) - 1):
        here = values[points[position]]
        if values[points[position - 1]] < here > values[points[position + 1]]:
            peaks.append(position)

    result = []
    for position in peaks:
        here = values[points[position]]

        left_base = here
        for other in reversed(points[:position]):
            if values[other] > here:
                break
            left_base = min(left_base, values[other])

        right_base = here
        for other in points[position + 1:]:
            if values[other] > here:
                break
            right_base = min(right_base, values[other])

        result.append((points[position], here - max(left_base, right_base)))
    return result


def ring_count(rail, source_current, prominence=RING_PROMINENCE_V):
    """Rail maxima of more than the given prominence, from the source current's peak to the end."""
    if len(rail) != len(source_current) or len(rail) < 3:
        raise WaveformError("rail and source current differ in length or are too short")
    start = max(range(len(source_current)), key=source_current.__getitem__)
    return sum(1 for _, height in prominences(rail[start:]) if height > prominence)


def finger_files(folder):
    """The per-finger waveform files of a run, in finger order; they must be numbered 1 to N."""
    pattern = re.compile(r"hbm_finger(\d+)\.txt$")
    numbered = {}
    for path in Path(folder).iterdir():
        match = pattern.match(path.name)
        if match:
            numbered[int(match.group(1))] = path
    if sorted(numbered) != list(range(1, len(numbered) + 1)) or len(numbered) < 2:
        raise WaveformError(f"{folder}: finger files are not numbered 1 to N with N of at least 2: {sorted(numbered)}")
    return [numbered[number] for number in sorted(numbered)]


def read_rail(path):
    """Time, rail voltage and source current from a zap's table of the rail and the source current."""
    names, (time, *columns) = read_table(path)
    if len(columns) != 2:
        raise WaveformError(f"{path} holds {names[1:]}, not the rail voltage and the source current")
    rail, source_current = columns
    return time, rail, source_current


def figures(folder):
    """ring_count and finger_spread_pct of one hbm run."""
    time, rail, source_current = read_rail(Path(folder) / "hbm_rail.txt")

    fingers = []
    for path in finger_files(folder):
        _, (finger_time, *finger_columns) = read_table(path)
        if finger_time != time or len(finger_columns) != 1:
            raise WaveformError(f"{path}: not one current on the rail's time points")
        fingers.append(finger_columns[0])

    return {"ring_count": ring_count(rail, source_current), "finger_spread_pct": finger_spread_pct(fingers)}


def main(arguments):
    return post.main(arguments, figures, "measure.hbm")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
