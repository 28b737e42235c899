"""Currents and overshoot of the TLP and VF-TLP curves, from the points that their benches print."""

import math
import re
import sys
from pathlib import Path

from measure import post
from measure.waveform import WaveformError, finite

CRITERION_V = 5.0
OVERSHOOT_CURRENT_A = 1.0

# The quasi-static points that each bench prints for every pulse, and the peak that vftlp adds
POINT_NAMES = {"tlp": ("rail_v", "current_a"), "vftlp": ("rail_v", "current_a", "peak_v")}

# ngspice's meas prints the window or the time of a maximum after the value.
POINT = re.compile(r"(rail_v|current_a|peak_v)_(\S*)\s*=\s*(\S*)(?:\s+(?:from|at)=.*)?$")
COUNT = re.compile(r"pulses = (\S*)$")


def read_points(path, names):
    """The printed figures of every pulse in pulse order, as {name: [value of pulse 1, 2, ...]}.

    The bench prints NAME_NN = VALUE for each pulse NN and then pulses = N. Every name must be
    there for every pulse from 1 to N, once.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such run output")

    found = {name: {} for name in names}
    count = None
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        where = f"{path}, line {line_number}"

        if line.startswith("pulses"):
            match = COUNT.match(line)
            if not match or not match[1].isdigit():
                raise WaveformError(f"{where}: cannot read the pulse count from {line!r}")
            if count is not None:
                raise WaveformError(f"{where}: the pulse count is printed twice")
            count = int(match[1])
            continue

        if not line.startswith(tuple(f"{name}_" for name in POINT_NAMES["vftlp"])):
            continue
        match = POINT.match(line)
        if not match or not match[2].isdigit():
            raise WaveformError(f"{where}: cannot read a pulse figure from {line!r}")
        name, pulse = match[1], int(match[2])
        if name not in found:
            continue
        if pulse in found[name]:
            raise WaveformError(f"{where}: {name} of pulse {pulse} is printed twice")
        found[name][pulse] = finite(match[3], where)

    if count is None:
        raise WaveformError(f"{path}: no pulse count, so the run did not finish its levels")
    if count < 2:
        raise WaveformError(f"{path}: {count} pulses, too few for a curve")
    for name, values in found.items():
        if sorted(values) != list(range(1, count + 1)):
            raise WaveformError(f"{path}: {name} is printed for pulses {sorted(values)}, not 1 to {count}")
    return {name: [values[pulse] for pulse in range(1, count + 1)] for name, values in found.items()}


def interpolate(x_low, x_high, y_low, y_high, x):
    return y_low + (x - x_low) / (x_high - x_low) * (y_high - y_low)


def at_level(levels, values, level, quantity, unit):
    """A pulse figure where another first reaches a level, between the two pulses that straddle it."""
    if len(levels) != len(values) or len(levels) < 2:
        raise WaveformError(f"the {quantity} and the figures differ in length or hold fewer than two pulses")
    if levels[0] >= level:
        raise WaveformError(f"the first pulse is already at {levels[0]:.4g} {unit} of {quantity}, "
                            f"at or above {level:g} {unit}, so no pulse lies below it")
    for index in range(1, len(levels)):
        if levels[index - 1] < level <= levels[index]:
            return interpolate(levels[index - 1], levels[index], values[index - 1], values[index], level)
    raise WaveformError(f"the {quantity} never reaches {level:g} {unit}: at most {max(levels):.4g} {unit}")


def current_at_rail(rails, currents, rail=CRITERION_V):
    """Current at which the rail first reaches the given level."""
    return at_level(rails, currents, rail, "rail", "V")


def value_at_current(currents, values, current):
    """A pulse figure at the given quasi-static current."""
    return at_level(currents, values, current, "current", "A")


def overshoot(currents, rails, peaks, current=OVERSHOOT_CURRENT_A):
    """Peak rail less quasi-static rail, each interpolated at the given quasi-static current."""
    return value_at_current(currents, peaks, current) - value_at_current(currents, rails, current)


def worst(by_corner, lowest):
    """(corner, value) of the worst corner, the lowest value if lowest is set, else the highest."""
    if not by_corner:
        raise WaveformError("no corner to pick the worst from")
    pick = min if lowest else max
    corner = pick(by_corner, key=by_corner.__getitem__)
    return corner, by_corner[corner]


def figures(folder, bench):
    """The figures of one run of the tlp or the vftlp bench."""
    return figures_of(read_points(Path(folder) / "run.log", POINT_NAMES[bench]), bench)


def figures_of(points, bench):
    """The figures of the tlp or the vftlp bench from its points, as read_points gives them."""
    rails, currents = points["rail_v"], points["current_a"]
    results = {f"{bench}_current_5v_a": current_at_rail(rails, currents)}
    if bench == "vftlp":
        results["overshoot_1a_v"] = overshoot(currents, rails, points["peak_v"])

        # The peak passes 5.0 V at a lower current than the quasi-static rail does.
        results["peak_current_5v_a"] = current_at_rail(points["peak_v"], currents)
    return results


def main(arguments):
    if not arguments or arguments[0] not in POINT_NAMES:
        print(f"usage: python3 -m measure.pulse {'|'.join(POINT_NAMES)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    return post.main(arguments[1:], lambda folder: figures(folder, bench), f"measure.pulse {bench}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
