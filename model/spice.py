"""Block decks of the model bench, built from the committed benches, and their ngspice runs."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.waveform import WaveformError, read_table
from model.equations import ModelError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

RUN_MINUTES = 30

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# ngspice lines that make a run worthless
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open input file|^\s*undefined parameter|"
                    r"too (few|many) parameters for subcircuit|could not find", re.I)
FAILED_MEASURE = re.compile(r"^\s*(\.?meas(ure)?\s+\w+\s+\w+.*failed!|\w+\s*=\s*failed\s*$)", re.I)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix, such as 8.9u or 1.5k."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def joined_lines(text):
    """Netlist lines with their continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def defined_cells(netlist_text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in SUBCIRCUIT.findall(netlist_text)}


def deck_from_bench(bench, header, netlist, parameters=None):
    """A committed bench as a deck for the run folder: signoff's header and netlist in place of its cells.

    A .include of a cell that the netlist defines is dropped, and any other .include (the top level,
    the HBM source) is kept with its whole path. parameters replaces the values of .param lines.
    """
    bench = Path(bench)
    if not bench.is_file():
        raise ModelError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()
    if len(lines) < 2:
        raise ModelError(f"{bench}: not a deck")
    cells = defined_cells(Path(netlist).read_text())

    deck = [lines[0], f".include {header}", f".include {netlist}"]
    replaced = set()
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            target = (bench.parent / include[1]).resolve()
            if target.stem.lower() in cells:
                continue
            if not target.is_file():
                raise ModelError(f"{bench}: its include {include[1]} is neither a cell of the netlist nor a file")
            deck.append(f".include {target}")
            continue
        for name, value in (parameters or {}).items():
            if re.match(rf"^\s*\.param\s+{re.escape(name)}\s*=", line, re.I):
                line = f".param {name}={value}"
                replaced.add(name)
        deck.append(line)

    missing = set(parameters or {}) - replaced
    if missing:
        raise ModelError(f"{bench}: no .param line for {', '.join(sorted(missing))}")
    return "\n".join(deck) + "\n"


def start_up_file():
    """ngspice's start-up file in signoff's run, which loads the kit's device models and sets one thread."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or not (Path(folder) / ".spiceinit").is_file():
        raise ModelError("SPICE_USERINIT_DIR holds no .spiceinit: run the model bench through signoff, "
                         "which writes ngspice's start-up file and names its folder there")
    start_up = (Path(folder) / ".spiceinit").read_text()
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", start_up, re.M):
        raise ModelError(f"{folder}/.spiceinit does not set num_threads=1")
    return Path(folder) / ".spiceinit"


def run(deck, folder, name):
    """Run a deck in its own folder and return its log; any ngspice error or failed measure raises ModelError."""
    start_up_file()
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    # stdbuf keeps a message on stderr out of the middle of a printed number
    try:
        with open(log, "w") as output:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=RUN_MINUTES * 60)
    except FileNotFoundError as error:
        raise ModelError(f"{name}: cannot start ngspice: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran for more than {RUN_MINUTES} minutes; see {log}") from None

    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    failed = [line.strip() for line in text.splitlines() if FAILED_MEASURE.search(line)]
    if done.returncode != 0 or errors or failed:
        reason = (errors + failed)[:2] or [f"exit code {done.returncode}"]
        raise ModelError(f"{name}: ngspice failed: {'; '.join(reason)}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise ModelError(f"{name}: the deck ran no analysis; see {log}")
    return text


def figures(text, names, run_name):
    """The last value printed as 'name = number' for each name; a missing or non-finite one raises ModelError."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    found = {}
    for name in names:
        if name.lower() not in printed:
            raise ModelError(f"{run_name}: no line '{name} = number' was printed")
        try:
            value = float(printed[name.lower()])
        except ValueError:
            raise ModelError(f"{run_name}: {name} = {printed[name.lower()]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{run_name}: {name} = {value} is not finite")
        found[name] = value
    return found


def columns(path, names):
    """Named columns of a table that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    try:
        # The scale is time in a transient and the swept source in a DC sweep.
        header, table = read_table(path, scale=None)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    header = [name.lower() for name in header]
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path}: no column {name}, only {', '.join(header)}")
    return [table[header.index(name.lower())] for name in names]


def subcircuit(netlist_text, cell):
    """The joined lines of one subcircuit of a netlist, without its .subckt and .ends lines."""
    body, inside = [], False
    for line in joined_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ModelError(f"the netlist holds no subcircuit {cell}")


def instances(netlist_text, cell, model):
    """Instances of a kit device in a cell, as (terminals, parameters), the terminals in the netlist's order."""
    found = []
    for line in subcircuit(netlist_text, cell):
        words = line.split()
        if words[0][0].lower() != "x":
            continue

        # The model is the last word before the first parameter.
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        if end >= 3 and words[end - 1].lower() == model.lower():
            found.append((words[1:end - 1], " ".join(words[end:])))
    return found


def gate_devices(netlist_text, cell, model, gate):
    """Instances of a kit MOS in a cell whose gate is the given net, as (drain, source, bulk, parameters)."""
    return [(terminals[0], terminals[2], terminals[3], parameters)
            for terminals, parameters in instances(netlist_text, cell, model)
            if len(terminals) == 4 and terminals[1].lower() == gate.lower()]
