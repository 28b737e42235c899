"""The datasheet's table of rows, written from the spec/values.csv of signoff's last whole runs."""

import csv
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def markers(name=""):
    """The comment lines around a table of the datasheet; a named table is the variant's own."""
    prefix = f"{name} " if name else ""
    return (f".. {prefix}results table, written by make results (plots/results.py) from the last whole run",
            f".. end of {prefix}results table")


def replace_between(text, begin, end, body, what):
    """A document's text with the lines between two marker comments replaced by body's lines."""
    if begin not in text or end not in text:
        raise ResultsError(f"no markers of the {what}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(body) + "\n\n" + end + tail


# units of each quantity, smallest first, each 1,000 of the one before
LADDERS = [
    ["ps", "ns", "us", "ms", "s"],
    ["pA", "nA", "uA", "mA", "A"],
    ["pW", "nW", "uW", "mW", "W"],
    ["mV", "V", "kV"],
    ["mOhm", "Ohm", "kOhm", "MOhm"],
]
# A figure below 1 moves down to these and no further, so a leakage reads 0.201 nA, not 201 pA.
SMALLEST = {"ns", "nA", "nW", "V", "Ohm"}
PLAIN_UNITS = {"", "%"}


class ResultsError(Exception):
    """A configuration, a run or a row is missing or garbled."""


def ladder_of(unit):
    for ladder in LADDERS:
        if unit in ladder:
            return ladder
    if unit in PLAIN_UNITS:
        return [unit]
    raise ResultsError(f"unknown unit {unit!r}")


def reading_unit(value, unit):
    """The unit in which a figure reads, from 1 up to 1,000, or below 1 at the smallest."""
    ladder = ladder_of(unit)
    step = ladder.index(unit)
    value = exact(value)
    while abs(value) >= 1000 and step + 1 < len(ladder):
        value, step = value / 1000, step + 1
    while 0 < abs(value) < 1 and ladder[step] not in SMALLEST and step > 0:
        value, step = value * 1000, step - 1
    return ladder[step]


def exact(value):
    """A figure as the decimal that it was printed as, so that 0.0002005 rounds up as written."""
    number = Decimal(str(value))
    if not number.is_finite():
        raise ResultsError(f"figure {value} is not a number")
    return number


def convert(value, unit, into):
    ladder = ladder_of(unit)
    if into not in ladder:
        raise ResultsError(f"cannot give {unit} in {into}")
    return exact(value).scaleb(3 * (ladder.index(unit) - ladder.index(into)))


def significant(value):
    """A figure to three significant digits, in plain decimals with thousands separated."""
    number = exact(value)
    if number == 0:
        return "0"
    third_digit = Decimal(1).scaleb(number.adjusted() - 2)
    text = f"{number.quantize(third_digit, rounding=ROUND_HALF_UP):,f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def rows_of(configuration):
    """The [[spec]] rows of a configuration and of the files that it includes, in order."""
    data = tomllib.loads(Path(configuration).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row, unit):
    """The row's limit in the unit of its figures."""
    parts = []
    for words, key in (("at least", "min"), ("at most", "max")):
        if key in row:
            limit = convert(row[key], row.get("unit", ""), unit)
            parts.append(f"{words} {significant(limit)}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def row_unit(row, figures):
    """The unit in which the row's largest figure reads, so that none of its figures reaches 1,000."""
    unit = row.get("unit", "")
    if not figures:
        ladder_of(unit)
        return unit
    return reading_unit(max(figures, key=abs), unit)


def worse(row, first, second):
    """The worse of two figures under the row's limit."""
    if "max" in row:
        return max(first, second)
    return min(first, second)


def read_values(path):
    """Worst figure of each row at each corner, and the netlist that it was simulated on."""
    if not Path(path).is_file():
        raise ResultsError(f"{path}: no such file; run the configuration whole first")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                name, where, value, netlist = line["row"], line["where"], float(line["value"]), line["netlist"]
            except (KeyError, TypeError, ValueError):
                raise ResultsError(f"{path}: garbled line {line}") from None
            corner = where.split()[0]
            found.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    return found


def all_drawn(configuration):
    """Whether every cell of a configuration has a layout, so that its runs simulate extractions."""
    data = tomllib.loads(Path(configuration).read_text())
    library = data.get("library", {})
    layouts = {cell["name"]: cell.get("layout", library.get("layout")) for cell in data.get("cell", [])}
    return all(layouts.get(name, library.get("layout")) for name in library.get("cells", []))


def source(row, netlists, drawn):
    # signoff names a run's netlists "configured" when they are the configuration's own, which
    # are the extractions of the cells when every cell is drawn.
    if row["figure"].startswith("model."):
        return "model"
    names = sorted({"extracted" if drawn and name in ("configured", "layout") else name for name in netlists})
    return ", ".join(names)


def table(configurations, runs, plain="patch"):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Netlist"]
    for configuration in configurations:
        name = Path(configuration).stem
        values = read_values(Path(runs) / name / "spec" / "values.csv")
        drawn = all_drawn(configuration)
        for row in rows_of(configuration):
            if row.get("stretch"):
                label = f"{row['name']} (stretch)"
            else:
                label = row["name"]
            if name != plain:
                label += f" ({name})"
            figures = values.get(row["name"], {})
            worst_of, netlists = {}, []
            for corner in CORNERS:
                results = figures.get(corner)
                if not results:
                    continue
                worst = results[0][0]
                for value, _ in results[1:]:
                    worst = worse(row, worst, value)
                worst_of[corner] = worst
                netlists += [netlist for _, netlist in results]

            # one unit for the row's figures and its limit
            unit = row_unit(row, list(worst_of.values()))
            cells = []
            for corner in CORNERS:
                if corner in worst_of:
                    cells.append(significant(convert(worst_of[corner], row.get("unit", ""), unit)))
                else:
                    cells.append("")
            lines += [f"   * - {label}", f"     - {limit_text(row, unit)}"]
            lines += [f"     - {cell}" for cell in cells]
            lines += [f"     - {source(row, netlists, drawn) if netlists else 'no figure'}"]
    return lines


def main(arguments):
    usage = "usage: python3 -m plots.results RUNS DATASHEET [--table NAME] CONFIGURATION..."
    if len(arguments) < 3:
        print(usage, file=sys.stderr)
        return 2
    runs, datasheet, configurations = arguments[0], Path(arguments[1]), arguments[2:]

    # A named table holds the rows of its own configurations, the first of them unlabelled.
    name, plain = "", "patch"
    if configurations[0] == "--table":
        if len(configurations) < 3:
            print(usage, file=sys.stderr)
            return 2
        name, configurations = configurations[1], configurations[2:]
        plain = Path(configurations[0]).stem
    begin, end = markers(name)

    try:
        text = replace_between(datasheet.read_text(), begin, end, table(configurations, runs, plain),
                               f"{name or 'main'} results table in {datasheet}")
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    datasheet.write_text(text)
    print(f"wrote the {name or 'main'} results table of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
