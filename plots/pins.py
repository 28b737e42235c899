"""Picture of the clamp's pins and obstructions, from its LEF abstract."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

from layout.lef import METALS, LefError, read_lef

COLOURS = {"VDD": "tab:red", "VSS": "tab:blue", "EN": "tab:green"}
RESOLUTION = 150


def draw(lef, output):
    macro = read_lef(lef)
    left, bottom = -macro.origin[0], -macro.origin[1]
    width, height = macro.size
    figure, axis = plt.subplots(figsize=(8.0, 3.6))

    # obstructions, lower metals under the top one
    for layer, (x1, y1, x2, y2) in macro.obstructions:
        top = layer == "TopMetal2"
        axis.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, linewidth=0,
                                 facecolor="0.55" if top else "0.85", zorder=2 if top else 1))
    axis.add_patch(Rectangle((0, 0), 0, 0, facecolor="0.85", label="obstruction, Metal1 to TopMetal1"))
    axis.add_patch(Rectangle((0, 0), 0, 0, facecolor="0.55", label="obstruction, TopMetal2"))

    # pins
    for name, boxes in macro.pins.items():
        for index, (layer, (x1, y1, x2, y2)) in enumerate(boxes):
            axis.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=COLOURS.get(name, "black"), zorder=3,
                                     label=f"pin {name}, {layer}" if index == 0 else None))
        layer, (x1, y1, x2, y2) = boxes[0]
        if x2 - x1 < width / 50:
            # A small pin gets a pointer, since it would not show at this scale.
            axis.annotate(name, ((x1 + x2) / 2, (y1 + y2) / 2), xytext=((x1 + x2) / 2, bottom - 0.12 * height),
                          ha="center", va="top", arrowprops={"arrowstyle": "->"}, zorder=4)
        else:
            axis.text((x1 + x2) / 2, (y1 + y2) / 2, name, ha="center", va="center", color="white",
                      fontsize="small", fontweight="bold", zorder=4)

    axis.add_patch(Rectangle((left, bottom), width, height, fill=False, edgecolor="black", zorder=4))
    axis.set_xlim(left - 5, left + width + 5)
    axis.set_ylim(bottom - 0.3 * height, bottom + height + 5)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{macro.name}, {width:g} um by {height:g} um, from its LEF")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.3), ncol=3, fontsize="small", frameon=False)
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION, bbox_inches="tight")
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m plots.pins LEF PNG", file=sys.stderr)
        return 2
    try:
        draw(*arguments)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
