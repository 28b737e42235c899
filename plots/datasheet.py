"""Datasheet plots from the signoff sim runs that make plots leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.hbm import finger_files
from measure.waveform import WaveformError, read_table

CORNERS = ["slow_hot", "tt", "fast_cold"]
SIZE = (6.4, 4.8)
RESOLUTION = 100


def run_folder(runs, bench, corner):
    """The one run folder of a bench at a corner, whatever suffix its bias point adds."""
    folders = sorted((Path(runs) / bench / "spec" / bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise WaveformError(f"{runs}/{bench}: expected one run at {corner}, found {[f.name for f in folders]}")
    return folders[0]


def column(path, index):
    names, columns = read_table(path)
    if len(columns) <= index:
        raise WaveformError(f"{path}: no column {index} among {names}")
    return columns[0], columns[index]


def shunt_current(folder):
    """Sum of the finger drain currents of one hbm run."""
    total = None
    for path in finger_files(folder):
        _, current = column(path, 1)
        total = current if total is None else [a + b for a, b in zip(total, current)]
    return total


def zap(runs, output):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 6.4))
    for corner in CORNERS:
        folder = run_folder(runs, "hbm", corner)
        time, rail = column(folder / "hbm_rail.txt", 1)
        _, gate = column(folder / "hbm_gate.txt", 1)
        current = shunt_current(folder)
        nanoseconds = [t * 1e9 for t in time]
        axes[0].plot(nanoseconds, rail, label=corner)
        axes[1].plot(nanoseconds, gate, label=corner)
        axes[2].plot(nanoseconds, current, label=corner)

    axes[2].set_xlim(0, 800)
    stacked(figure, axes, "2 kV HBM zap, EN floating", ["VDD (V)", "GATE (V)", "shunt current (A)"], "time (ns)", output)


def ramp(runs, output):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        _, (time, rail, current) = read_table(run_folder(runs, "ramp", corner) / "ramp_shunt.txt")
        microseconds = [t * 1e6 for t in time]
        axes[0].plot(microseconds, rail, label=corner)
        axes[1].plot(microseconds, [i * 1e9 for i in current], label=corner)

    stacked(figure, axes, "Supply ramp 0 to 3.6 V in 10 us through 100 Ohm", ["VDD (V)", "shunt current (nA)"],
            "time (us)", output)


def shunt_iv(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        _, (_, rail, current) = read_table(run_folder(runs, "shunt_iv", corner) / "shunt_iv.txt")
        axis.plot(rail, current, label=corner)

    axis.axhline(1.2, color="grey", linestyle=":", label="2 kV HBM peak")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("shunt current (A)")
    axis.set_title("Shunt alone, gate on the rail")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, output)


def stacked(figure, axes, title, labels, time_label, output):
    """Labels, legend and grid of plots stacked on one time axis, then the file."""
    for axis, label in zip(axes, labels):
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel(time_label)
    axes[0].legend()
    axes[0].set_title(title)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION)
    plt.close(figure)
    print(f"wrote {output}")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m plots.datasheet RUNS DOC_FOLDER", file=sys.stderr)
        return 2
    runs, doc = arguments
    try:
        zap(runs, Path(doc) / "zap.png")
        ramp(runs, Path(doc) / "ramp.png")
        shunt_iv(runs, Path(doc) / "shunt_iv.png")
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
