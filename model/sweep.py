"""Peak rail against zap level: the model at every corner, with the transistor zap at four levels of each polarity."""

import csv
import json
import re
import sys
from pathlib import Path

from model import equations
from model.equations import ModelError, Source

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
MODEL_LEVELS_V = [500 * step for step in range(1, 9)]
CURVE_LEVELS_V = [250 * step for step in range(2, 17)]
TRANSISTOR_LEVELS_V = [1000, 2000, 3000, 4000]

# each polarity: its bench, the row that judges the bench's rail, and the levels
POSITIVE = {"bench": "hbm", "row": "hbm_peak", "sign": 1}
NEGATIVE = {"bench": "hbm_negative", "row": "hbm_negative", "sign": -1}


def model_peak(parameters, charge_v):
    """The model's peak rail at one zap level, from the parameters that the model bench wrote."""
    # V_peak(V_zap) = max over t of V(t), with the source's capacitor charged to V_zap
    source = Source(**{**parameters["source"], "charge_v": charge_v})
    shunt = equations.shunt_curve(parameters["shunt_v"], parameters["shunt_a"])
    _, rail = equations.zap(source, parameters["rail_pf"] * 1e-12, shunt, parameters["gate_ratio_1ns"])
    return equations.peak(rail)


def model_lowest(parameters, charge_v):
    """The model's lowest rail in a zap of negative charge, from the parameters that the model bench wrote."""
    # V_low(V_zap) = min over t of V(t), with the whole clamp's reverse I-V below VSS
    if "reverse_v" not in parameters or "reverse_a" not in parameters:
        raise ModelError("the model bench wrote no reverse I-V, so the negative zap has no model")
    source = Source(**{**parameters["source"], "charge_v": charge_v})
    reverse = equations.shunt_curve(parameters["reverse_v"], parameters["reverse_a"])
    _, rail = equations.negative_zap(source, parameters["rail_pf"] * 1e-12, reverse)
    return equations.lowest(rail)


def model_rail(parameters, polarity, level_v):
    """The model's extreme rail at one level of one polarity."""
    if polarity["sign"] > 0:
        return model_peak(parameters, float(level_v))
    return model_lowest(parameters, -float(level_v))


def model_parameters(folder, corner):
    """The parameters of one corner's model bench run."""
    path = Path(folder) / "model" / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise ModelError(f"{path}: no such file, so the model bench did not finish at {corner}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None


def transistor_peaks(folder, polarity=POSITIVE):
    """{(corner, zap level): extreme rail} of one polarity's runs, from signoff's table of values, and its netlist marks.

    The level is the size of the zap, so a -2 kV run is read at 2000.
    """
    path = Path(folder) / polarity["bench"] / "spec" / "values.csv"
    if not path.is_file():
        raise ModelError(f"{path}: no such file, so the {polarity['bench']} runs did not finish")
    peaks, netlists = {}, set()
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            where = re.fullmatch(r"(\w+) zap_v=(-?[\d.]+)", row.get("where", ""))
            if row.get("row") == polarity["row"] and where:
                level = round(float(where[2]))
                if level * polarity["sign"] <= 0:
                    raise ModelError(f"{path}: a {polarity['bench']} run at {level} V has the wrong sign")
                try:
                    peaks[(where[1], abs(level))] = float(row["value"])
                except ValueError:
                    raise ModelError(f"{path}: {row['value']!r} is not a number") from None
                netlists.add(row.get("netlist", ""))
    return peaks, netlists


def table_lines(model, transistor, polarity):
    """One polarity's table: the model and the transistors at each level and corner."""
    sign = polarity["sign"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Zap (kV)", "     - Model (V)", "     - Transistors (V)", "     - Error (%)"]
    for corner in CORNERS:
        for level in MODEL_LEVELS_V:
            model_v = model.get((corner, level))
            transistor_v = transistor.get((corner, level))
            error = abs(model_v - transistor_v) / abs(transistor_v) * 100 if model_v and transistor_v else None
            expected = level in TRANSISTOR_LEVELS_V
            cells = [corner, f"{sign * level / 1000:.1f}", f"{model_v:.3f}" if model_v else "none",
                     f"{transistor_v:.3f}" if transistor_v else "none" if expected else "",
                     f"{error:.2f}" if error is not None else ""]
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def document(model, transistor, netlists):
    """The sweep's tables as reStructuredText."""
    marks = " and ".join(f'"{mark}"' for mark in sorted(netlists)) or "none, as no run finished"
    lines = [".. This file is generated by make sweep (model/sweep.py) and is not edited by hand.", "",
             "Peak rail against zap level", "===========================", "",
             "The model's peak rail comes from its equations, with the parameters that the model bench took from "
             "block runs at each corner for the 2 kV zap. The transistor figures come from the hbm bench at "
             "1, 2, 3 and 4 kV and from the hbm_negative bench at -1, -2, -3 and -4 kV at the same corners, "
             "with signoff's zap_v. Both run on the netlists that "
             f"signoff/patch.toml configures, and signoff marks the transistor runs {marks}. The error is the "
             "model against the transistors. A missing figure is written as none.", "",
             ".. image:: sweep.png", "",
             "Positive zap", "------------", "",
             "The peak rail, with the shunt's gate-driven I-V and GATE's coupling in the first nanosecond.", ""]
    lines += table_lines(model["positive"], transistor["positive"], POSITIVE)
    lines += ["", "Negative zap", "------------", "",
              "The lowest rail, with the whole clamp's reverse I-V from the model bench's reverse run, in which "
              "the drain junctions and the shunt's channel with VDD as its source carry the current.", ""]
    lines += table_lines(model["negative"], transistor["negative"], NEGATIVE)
    return "\n".join(lines) + "\n"


def plot(curves, transistor, path):
    """A small plot of the model's curves with the transistor points, a panel for each polarity."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(1, 2, figsize=(9, 4), dpi=100)
    for axes, name, polarity in ((panels[0], "positive", POSITIVE), (panels[1], "negative", NEGATIVE)):
        sign = polarity["sign"]
        for corner in CORNERS:
            levels = [level for level in CURVE_LEVELS_V if (corner, level) in curves[name]]
            line, = axes.plot([sign * level / 1000 for level in levels],
                              [curves[name][(corner, level)] for level in levels], label=corner)
            points = [level for level in TRANSISTOR_LEVELS_V if (corner, level) in transistor[name]]
            axes.plot([sign * level / 1000 for level in points], [transistor[name][(corner, level)] for level in points],
                      "o", color=line.get_color(), markerfacecolor="none")
        axes.axhline(sign * 5.0, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("HBM zap (kV)")
        axes.set_ylabel("peak rail (V)" if sign > 0 else "lowest rail (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=8)
    figure.suptitle("Model (lines) and transistors (circles)")
    figure.tight_layout()
    figure.savefig(path)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m model.sweep SWEEP_FOLDER TABLE.rst PLOT.png", file=sys.stderr)
        return 2
    folder, table, picture = arguments
    missing = []
    polarities = {"positive": POSITIVE, "negative": NEGATIVE}
    curves = {name: {} for name in polarities}
    transistor, netlists = {}, set()
    for name, polarity in polarities.items():
        try:
            transistor[name], marks = transistor_peaks(folder, polarity)
            netlists |= marks
        except ModelError as error:
            print(f"error: {error}", file=sys.stderr)
            transistor[name] = {}
            missing.append(f"every transistor point of the {name} zap")

    for corner in CORNERS:
        try:
            parameters = model_parameters(folder, corner)
            for name, polarity in polarities.items():
                for level in sorted(set(CURVE_LEVELS_V) | set(MODEL_LEVELS_V)):
                    curves[name][(corner, level)] = model_rail(parameters, polarity, level)
        except ModelError as error:
            print(f"error: {error}", file=sys.stderr)
            missing.append(f"the model at {corner}")
        for name in polarities:
            missing += [f"the {name} transistors at {corner}, {level} V" for level in TRANSISTOR_LEVELS_V
                        if (corner, level) not in transistor[name] and transistor[name]]

    Path(table).write_text(document(curves, transistor, netlists))
    plot(curves, transistor, picture)
    for name, polarity in polarities.items():
        for corner in CORNERS:
            for level in TRANSISTOR_LEVELS_V:
                model_v, transistor_v = curves[name].get((corner, level)), transistor[name].get((corner, level))
                if model_v is not None and transistor_v is not None:
                    error = abs(model_v - transistor_v) / abs(transistor_v) * 100
                    print(f"{corner} {polarity['sign'] * level} V: model {model_v:.3f} V, transistors "
                          f"{transistor_v:.3f} V, error {error:.2f} %")
    if missing:
        print(f"error: the sweep lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
