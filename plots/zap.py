"""The sentence that make zap prints, from the output of one hbm run and the limit of its row."""

import math
import re
import sys
import tomllib
from pathlib import Path


class ZapError(Exception):
    """The run printed no figure for the row, or the row is missing."""


def limit_row(limits, name):
    for row in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if row.get("name") == name:
            return row
    raise ZapError(f"{limits} has no row {name}")


def first_run(output, bench):
    """Corner, settings and figures of the bench's first run in signoff's output."""
    # signoff prints a run as "hbm tt zap_v=2000.0: name=value, name=value".
    for line in output.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+)((?: \S+=\S+)*): (.*)$", line)
        if match:
            settings = dict(pair.split("=", 1) for pair in match[2].split())
            figures = dict(pair.split("=", 1) for pair in match[3].split(", ") if "=" in pair)
            return match[1], settings, figures
    raise ZapError(f"the output holds no {bench} run")


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ZapError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ZapError(f"{name} is {text!r}, not a number")
    return value


def sentence(output, row):
    bench, figure = row["figure"].split(".", 1)
    corner, settings, figures = first_run(output, bench)
    if "zap_v" not in settings:
        raise ZapError(f"the {bench} run at {corner} does not name its zap level")
    if figure not in figures:
        raise ZapError(f"the {bench} run at {corner} printed no {figure}")

    zap_kv = number(settings["zap_v"], "zap_v") / 1000
    peak = number(figures[figure], figure)
    unit = row.get("unit", "")
    return (f"A {zap_kv:g} kV HBM zap at {corner} peaks the rail at {peak:#.3g} {unit}, "
            f"against a limit of {row['max']} {unit}.")


def main(arguments):
    if len(arguments) != 2:
        print("usage: signoff sim ... hbm --at zap_v=LEVEL | python3 -m plots.zap LIMITS ROW", file=sys.stderr)
        return 2
    output = sys.stdin.read()
    try:
        print(sentence(output, limit_row(*arguments)))
    except (ZapError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        # The run's own output shows why the figure is missing.
        print(output, end="", file=sys.stderr)
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
