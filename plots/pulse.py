"""The datasheet's TLP and VF-TLP curves, from the runs that make ratings leaves at three corners."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.pulse import CRITERION_V, OVERSHOOT_CURRENT_A, POINT_NAMES, figures_of, read_points, worst
from measure.waveform import WaveformError
from plots.datasheet import CORNERS, SIZE, save


def run_folder(folder, bench, corner):
    """The run folder of a bench at a corner, as signoff sim --out FOLDER leaves it."""
    path = Path(folder) / "spec" / bench / corner
    if not (path / "run.log").is_file():
        raise WaveformError(f"{folder}: no {bench} run at {corner} ({path / 'run.log'} is missing)")
    return path


def curves(folder, bench):
    """{corner: (points, figures)} of one bench at each plotted corner."""
    found = {}
    for corner in CORNERS:
        points = read_points(run_folder(folder, bench, corner) / "run.log", POINT_NAMES[bench])
        found[corner] = points, figures_of(points, bench)
    return found


def tlp(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (points, found) in runs.items():
        axis.plot(points["rail_v"], points["current_a"], marker="o", markersize=3,
                  label=f"{corner}, {found['tlp_current_5v_a']:.2f} A at {CRITERION_V:.1f} V")

    axis.axvline(CRITERION_V, color="grey", linestyle=":")
    axis.set_xlabel("quasi-static rail, 70 to 90 % of the pulse (V)")
    axis.set_ylabel("current (A)")
    axis.set_title("100 ns TLP with 10 ns edges from 50 Ohm, unpowered rail")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, output)


def vftlp(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (points, found) in runs.items():
        line, = axis.plot(points["current_a"], points["rail_v"], marker="o", markersize=3,
                          label=f"{corner}, quasi-static")
        axis.plot(points["current_a"], points["peak_v"], linestyle="--", color=line.get_color(),
                  label=f"{corner}, peak, {found['overshoot_1a_v']:.2f} V over at {OVERSHOOT_CURRENT_A:g} A")

    axis.axhline(CRITERION_V, color="grey", linestyle=":")
    axis.axvline(OVERSHOOT_CURRENT_A, color="grey", linestyle=":")
    axis.set_xlabel("quasi-static current (A)")
    axis.set_ylabel("rail (V)")
    axis.set_title("5 ns VF-TLP with 100 ps edges from 50 Ohm, unpowered rail")
    axis.legend(fontsize="small")
    axis.grid(True, alpha=0.3)
    save(figure, output)


def summary(name, unit, by_corner, lowest):
    corner, value = worst(by_corner, lowest)
    values = ", ".join(f"{where} {figure:.3g}" for where, figure in by_corner.items())
    return f"{name}: {values} {unit}; {'lowest' if lowest else 'highest'} {value:.3g} {unit} at {corner}"


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m plots.pulse TLP_FOLDER VFTLP_FOLDER TLP_PNG VFTLP_PNG", file=sys.stderr)
        return 2
    tlp_folder, vftlp_folder, tlp_png, vftlp_png = arguments
    try:
        tlp_runs = curves(tlp_folder, "tlp")
        vftlp_runs = curves(vftlp_folder, "vftlp")
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    tlp(tlp_runs, tlp_png)
    vftlp(vftlp_runs, vftlp_png)
    for runs, name, unit, lowest in [(tlp_runs, "tlp_current_5v_a", "A", True),
                                     (vftlp_runs, "vftlp_current_5v_a", "A", True),
                                     (vftlp_runs, "overshoot_1a_v", "V", False),
                                     (vftlp_runs, "peak_current_5v_a", "A", True)]:
        print(summary(name, unit, {corner: found[name] for corner, (_, found) in runs.items()}, lowest))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
