"""The HBM ratings and the pulse figures of make ratings, as their own document and the datasheet's table."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.pulse import worst
from measure.waveform import WaveformError, finite
from plots.results import CORNERS, ResultsError, replace_between, significant

LIMIT_V = 5.0
LEVELS_V = [500 * step for step in range(1, 9)]

BEGIN = ".. ratings table, written by make ratings (plots/ratings.py) from its last run"
END = ".. end of ratings table"


@dataclass(frozen=True)
class Case:
    bench: str
    figure: str
    sign: int
    title: str
    rail: str


CASES = [
    Case("hbm", "peak_rail_v", 1, "Positive zap on the unpowered rail", "peak rail"),
    Case("hbm_negative", "min_rail_v", -1, "Negative zap on the unpowered rail", "lowest rail"),
    Case("hbm_powered", "peak_rail_v", 1, "Positive zap on the powered rail", "peak rail"),
]


@dataclass(frozen=True)
class Pulse:
    bench: str
    figure: str
    worst: str
    title: str
    unit: str


PULSES = [
    Pulse("tlp", "tlp_current_5v_a", "lowest", "TLP current at 5.0 V, 100 ns pulses", "A"),
    Pulse("vftlp", "vftlp_current_5v_a", "lowest", "VF-TLP current at 5.0 V, 5 ns pulses", "A"),
    Pulse("vftlp", "overshoot_1a_v", "highest", "VF-TLP overshoot at 1 A, peak against quasi-static rail", "V"),
    Pulse("vftlp", "peak_current_5v_a", "lowest", "VF-TLP current at which the peak rail reaches 5.0 V, 5 ns pulses",
          "A"),
]

# signoff prints a run as "hbm tt zap_v=2000.0: name=value, name=value", a row's verdict as
# "row NAME, ...", and ends with the netlists that it simulated.
RUN_LINE = re.compile(r"(\S+) (\S+)((?: \S+=\S+)*): (.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")
POST_FIGURE = re.compile(r"(\w+) = (\S+)")
# A name printed more than once shows as its range, and a long line ends in "and N more".
RANGE = re.compile(r"(\S+)\.\.(\S+)")
MORE = re.compile(r"(.*) and \d+ more")
VERDICT_LINE = re.compile(r"row \S+, .*")
LAST_LINE = re.compile(r"Not a sign-off\. (\w+) netlists; runs in \S+")


class RatingsError(Exception):
    """A log, a run or a figure is missing or garbled."""


def number(text, where):
    try:
        return finite(text, where)
    except WaveformError as error:
        raise RatingsError(str(error)) from None


def figure_of(figures, name, where):
    """A run's figure, or None where the run did not print it."""
    if name in figures and figures[name] is None:
        raise RatingsError(f"{where} printed {name} more than once")
    return figures.get(name)


def read_post(path):
    """The figures that a run's post step printed, one "name = value" a line."""
    if not path.is_file():
        raise RatingsError(f"{path}: no such file, so the figures that signoff left off its line are missing")
    figures = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        figure = POST_FIGURE.fullmatch(line.strip())
        if not figure:
            raise RatingsError(f"{path}, line {count}: garbled line {line!r}")
        figures[figure[1]] = number(figure[2], f"{path}, line {count}")
    return figures


def read_log(path, bench):
    """The runs of one bench in a sim's output, as {(corner, settings): figures}, and its netlist mark.

    A line that signoff cut short takes the rest of its figures from the post step's output in
    the run's folder, which lies beside the log as BENCH/spec/BENCH/CORNER_SETTING_VALUE.
    """
    if not Path(path).is_file():
        raise RatingsError(f"{path}: no such file, so the {bench} runs did not finish")
    folder = Path(path).with_suffix("") / "spec" / bench
    runs, mark = {}, None
    for count, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}, line {count}"
        line = line.strip()
        if not line or VERDICT_LINE.fullmatch(line):
            continue
        last = LAST_LINE.fullmatch(line)
        if last:
            mark = last[1].lower()
            continue
        run = RUN_LINE.fullmatch(line)
        if not run or run[1] != bench:
            raise RatingsError(f"{where}: garbled line {line!r}")

        # settings and figures of one run
        settings = tuple(sorted(tuple(pair.split("=", 1)) for pair in run[3].split()))
        printed, cut = run[4], MORE.fullmatch(run[4])
        if cut:
            printed = cut[1]
        figures = {}
        for pair in printed.split(", "):
            figure = FIGURE.fullmatch(pair)
            if not figure:
                raise RatingsError(f"{where}: garbled figure {pair!r}")
            spread = RANGE.fullmatch(figure[2])
            if spread:
                number(spread[1], where), number(spread[2], where)
                figures[figure[1]] = None
            else:
                figures[figure[1]] = number(figure[2], where)

        # the figures left off a line cut short
        if cut:
            name = "_".join([run[2]] + [f"{setting}_{value}" for setting, value in settings])
            for figure, value in read_post(folder / name / "post.log").items():
                figures.setdefault(figure, value)
        key = (run[2], settings)
        if key in runs:
            raise RatingsError(f"{where}: a second {bench} run at {run[2]} {' '.join('='.join(s) for s in settings)}")
        runs[key] = figures
    if mark is None:
        raise RatingsError(f"{path}: no closing line, so the {bench} sim did not finish")
    return runs, mark


def zap_grid(runs, case):
    """{(level, corner): figure} of one case at every level and corner, failing on any that is missing."""
    found, seen = {}, set()
    for (corner, settings), figures in runs.items():
        settings = dict(settings)
        if "zap_v" not in settings:
            raise RatingsError(f"the {case.bench} run at {corner} does not name its zap level")
        level = number(settings["zap_v"], f"the {case.bench} run at {corner}")
        if (round(level), corner) in seen:
            raise RatingsError(f"a second {case.bench} run at {corner} and {settings['zap_v']} V")
        seen.add((round(level), corner))
        value = figure_of(figures, case.figure, f"the {case.bench} run at {corner} and {settings['zap_v']} V")
        if value is not None:
            found[(round(level), corner)] = value
    grid, missing = {}, []
    for level in LEVELS_V:
        for corner in CORNERS:
            if (case.sign * level, corner) in found:
                grid[(level, corner)] = found[(case.sign * level, corner)]
            else:
                missing.append(f"{case.sign * level} V at {corner}")
    if missing:
        raise RatingsError(f"{case.bench} printed no {case.figure} for {', '.join(missing)}")
    return grid


def holds(case, value):
    """Whether the rail stays within the limit, at or below it for a positive zap, at or above its negative."""
    return case.sign * value <= LIMIT_V


def rating(case, grid):
    """The highest level held at every corner with every level below it, or None, and the level that set it."""
    held = None
    for level in LEVELS_V:
        if not all(holds(case, grid[(level, corner)]) for corner in CORNERS):
            return held, level
        held = level
    return held, held


def worst_corner(case, grid, level):
    """The corner whose rail goes furthest at one level, the first of the corners on a tie."""
    return max(CORNERS, key=lambda corner: case.sign * grid[(level, corner)])


def pulse_figures(runs, pulse):
    """{corner: figure} of one pulse figure at every corner, failing on any that is missing."""
    found, missing = {}, []
    for corner in CORNERS:
        figures = [run for (where, _), run in runs.items() if where == corner]
        if len(figures) > 1:
            raise RatingsError(f"{pulse.bench} ran {len(figures)} times at {corner}, so its {pulse.figure} is not one figure")
        value = figure_of(figures[0], pulse.figure, f"the {pulse.bench} run at {corner}") if figures else None
        if value is None:
            missing.append(corner)
        else:
            found[corner] = value
    if missing:
        raise RatingsError(f"{pulse.bench} printed no {pulse.figure} at {', '.join(missing)}")
    return found


def pulse_worst(pulse, found):
    """The worst corner and its figure, the first of the corners on a tie."""
    return worst({corner: found[corner] for corner in CORNERS}, pulse.worst == "lowest")


def kilovolts(level):
    return f"{level / 1000:.1f} kV"


def rating_text(level):
    if level is None:
        return "none"
    if level == LEVELS_V[-1]:
        return f"{kilovolts(level)}, the highest level run"
    return kilovolts(level)


def read_run(folder):
    """Every grid and pulse figure of a ratings run, with the netlist mark of each bench."""
    logs, marks = {}, {}
    for bench in [case.bench for case in CASES] + sorted({pulse.bench for pulse in PULSES}):
        logs[bench], marks[bench] = read_log(Path(folder) / f"{bench}.log", bench)
    grids = {case.bench: zap_grid(logs[case.bench], case) for case in CASES}
    pulses = {pulse.figure: pulse_figures(logs[pulse.bench], pulse) for pulse in PULSES}
    return grids, pulses, marks


def marks_sentence(marks):
    """The netlists that signoff marked, named as it marks them."""
    if len(set(marks.values())) == 1:
        return f'signoff marks every run "{next(iter(marks.values()))}"'
    named = [f'the {bench} runs "{mark}"' for bench, mark in marks.items()]
    return "signoff marks " + ", ".join(named[:-1]) + " and " + named[-1]


def run_sentence(marks):
    corners = ", ".join(CORNERS[:-1]) + " and " + CORNERS[-1]
    return (f"These figures come from the last run of ``make ratings``, which ran the three HBM benches from "
            f"{kilovolts(LEVELS_V[0])} to {kilovolts(LEVELS_V[-1])} in steps of {kilovolts(LEVELS_V[0])}, and the "
            f"TLP and VF-TLP benches, at each of {corners}, on the netlists that signoff/patch.toml "
            f"configures, the extractions of the four drawn cells. In its output, {marks_sentence(marks)}.")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def document(grids, pulses, marks):
    """doc/ratings.rst."""
    lines = [".. This file is generated by make ratings (plots/ratings.py) and is not edited by hand.", "",
             "ESD ratings", "===========", "",
             "Each table gives the rail at each HBM level and corner on the netlists that the ratings run "
             f"simulated. A level holds where the rail stays within {LIMIT_V} V at every corner, at or above "
             f"-{LIMIT_V} V for the negative zap, and it counts only where every level below it held too. "
             "A level above the highest one run is never rated. " + run_sentence(marks), ""]
    for case in CASES:
        grid = grids[case.bench]
        held, judged = rating(case, grid)
        worst = worst_corner(case, grid, judged)
        if held is None:
            verdict = (f"The {case.rail} passes the limit at {kilovolts(judged)} already, at {worst} "
                       f"({grid[(judged, worst)]:.3f} V), so no level is rated.")
        elif held == LEVELS_V[-1]:
            verdict = (f"The {case.rail} stays within the limit at every corner up to {kilovolts(held)}, the "
                       f"highest level run, where {worst} goes furthest ({grid[(held, worst)]:.3f} V).")
        else:
            verdict = (f"The {case.rail} stays within the limit at every corner up to {kilovolts(held)}. At "
                       f"{kilovolts(judged)} it reaches {grid[(judged, worst)]:.3f} V at {worst}.")
        rows = []
        for level in LEVELS_V:
            cells = [f"{case.sign * level / 1000:.1f}"] + [f"{grid[(level, corner)]:.3f}" for corner in CORNERS]
            cells.append("yes" if all(holds(case, grid[(level, corner)]) for corner in CORNERS) else "no")
            rows.append(cells)
        header = ["Zap (kV)"] + [f"{corner} (V)" for corner in CORNERS] + ["Within the limit"]
        lines += [case.title, "-" * len(case.title), "", verdict, ""]
        lines += list_table(header, rows) + [""]

    # pulse figures at each corner
    lines += ["Pulses", "------", "",
              "The current at which each pulse curve reaches 5.0 V, and the VF-TLP overshoot at 1 A, at each corner.", "",
              ".. image:: tlp.png", "", ".. image:: vftlp.png", ""]
    header = ["Figure"] + CORNERS + ["Worst"]
    rows = []
    for pulse in PULSES:
        corner, _ = pulse_worst(pulse, pulses[pulse.figure])
        rows.append([f"{pulse.title} ({pulse.unit})"] + [significant(pulses[pulse.figure][name]) for name in CORNERS]
                    + [f"{corner}, the {pulse.worst}"])
    lines += list_table(header, rows)
    return "\n".join(lines) + "\n"


def datasheet_table(grids, pulses, marks):
    """The lines between the datasheet's markers."""
    rows = []
    for case in CASES:
        grid = grids[case.bench]
        held, judged = rating(case, grid)
        limit = f"at or above -{LIMIT_V} V" if case.sign < 0 else f"within {LIMIT_V} V"
        rows.append([f"HBM, {case.title[0].lower()}{case.title[1:]}, {case.rail} {limit}", rating_text(held),
                     worst_corner(case, grid, judged)])
    for pulse in PULSES:
        corner, value = pulse_worst(pulse, pulses[pulse.figure])
        rows.append([pulse.title, f"{significant(value)} {pulse.unit}", corner])
    return list_table(["Rating", "Value", "Worst corner"], rows) + ["", run_sentence(marks)]


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m plots.ratings RATINGS_FOLDER RATINGS.rst DATASHEET.rst", file=sys.stderr)
        return 2
    folder, ratings, datasheet = arguments[0], Path(arguments[1]), Path(arguments[2])
    try:
        grids, pulses, marks = read_run(folder)
        text = replace_between(datasheet.read_text(), BEGIN, END, datasheet_table(grids, pulses, marks),
                               f"ratings table in {datasheet}")
        written = document(grids, pulses, marks)
    except (RatingsError, ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ratings.write_text(written)
    datasheet.write_text(text)
    for case in CASES:
        print(f"{case.title}: {rating_text(rating(case, grids[case.bench])[0])}")
    print(f"wrote {ratings} and the ratings table of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
