"""The datasheet's table of rows, written from the spec/values.csv of signoff's last whole runs."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BEGIN = ".. results table, written by make results (plots/results.py) from the last whole run"
END = ".. end of results table"


class ResultsError(Exception):
    """A configuration, a run or a row is missing or garbled."""


def rows_of(configuration):
    """The [[spec]] rows of a configuration and of the files that it includes, in order."""
    data = tomllib.loads(Path(configuration).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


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


def table(configurations, runs):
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
            if name != "patch":
                label += f" ({name})"
            figures = values.get(row["name"], {})
            cells, netlists = [], []
            for corner in CORNERS:
                results = figures.get(corner)
                if not results:
                    cells.append("")
                    continue
                worst = results[0][0]
                for value, _ in results[1:]:
                    worst = worse(row, worst, value)
                cells.append(f"{worst:.4g}")
                netlists += [netlist for _, netlist in results]
            lines += [f"   * - {label}", f"     - {limit_text(row)}"]
            lines += [f"     - {cell}" for cell in cells]
            lines += [f"     - {source(row, netlists, drawn) if netlists else 'no figure'}"]
    return lines


def main(arguments):
    if len(arguments) < 3:
        print("usage: python3 -m plots.results RUNS DATASHEET CONFIGURATION...", file=sys.stderr)
        return 2
    runs, datasheet, configurations = arguments[0], Path(arguments[1]), arguments[2:]
    try:
        text = datasheet.read_text()
        if BEGIN not in text or END not in text:
            raise ResultsError(f"{datasheet}: no results markers")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        body = table(configurations, runs)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    datasheet.write_text(head + BEGIN + "\n\n" + "\n".join(body) + "\n\n" + END + tail)
    print(f"wrote the results table of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
