import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHUNT = ROOT / "ip" / "patch_lv_shunt.sp"
FINGER_COUNT = ROOT / "benches" / "lv_fingers.inc"
BENCHES = ROOT / "benches"

CELL = "patch_lv_shunt"
DEVICE = "sg13_lv_nmos"


class FingerError(Exception):
    """The shunt's fingers and the count that the lv benches read do not agree, or a file is unreadable."""


def logical_lines(text):
    """Lines of a netlist with continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def shunt_fingers(text):
    """Number of fingers of the shunt, which must be instances XF1 to XFn of sg13_lv_nmos."""
    body, inside, found = [], False, 0
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == CELL:
            inside, found = True, found + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(fields)
    if found != 1 or inside:
        raise FingerError(f"{found} closed subcircuits {CELL}, not one")

    numbers = []
    for fields in body:
        name = fields[0]
        match = re.fullmatch(r"XF(\d+)", name, re.I)
        is_device = len(fields) > 5 and fields[5].lower() == DEVICE
        if match:
            if not is_device:
                raise FingerError(f"{name} is not an {DEVICE}")
            numbers.append(int(match.group(1)))
        elif is_device:
            raise FingerError(f"{name} is an {DEVICE} outside the finger names XF1 to XFn")
    if not numbers:
        raise FingerError(f"{CELL} has no finger")
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise FingerError(f"the fingers are numbered {sorted(numbers)}, not 1 to {len(numbers)}")
    return len(numbers)


def bench_fingers(text):
    """The finger count of lv_fingers.inc, its one line .csparam fingers=N."""
    counts = []
    for line in logical_lines(text):
        match = re.fullmatch(r"\.csparam\s+fingers\s*=\s*(\d+)", line, re.I)
        if not match:
            raise FingerError(f"unexpected line {line!r}")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise FingerError(f"{len(counts)} finger counts, not one")
    return counts[0]


def check(shunt_text, count_text):
    """The finger count, if the benches read as many fingers as the shunt holds."""
    placed, read = shunt_fingers(shunt_text), bench_fingers(count_text)
    if placed != read:
        raise FingerError(f"the shunt holds {placed} fingers and the benches read {read}")
    return placed


def bench_loops(text):
    """Bounds of the finger loops of a deck that reads the lv shunt's fingers, and whether it includes the count."""
    includes = any(re.fullmatch(r"\.include\s+\"?lv_fingers\.inc\"?", line, re.I) for line in logical_lines(text))
    bounds = re.findall(r"^\s*while\s+finger\s*<=\s*(\S+)", text, re.I | re.M)
    return includes, bounds


def shunt_text(fingers, device=DEVICE, numbers=None):
    """A shunt of the given fingers, each on its own drain and source."""
    numbers = numbers or range(1, fingers + 1)
    lines = ["* PATCH_LV shunt", f".subckt {CELL} GATE VDD VSS"]
    lines += [f"XF{number} D{number} GATE S{number} VSS {device} w=62.5u l=0.13u ng=2" for number in numbers]
    lines += [f"RRD{number} VDD D{number} 1.04" for number in numbers]
    lines += [f"RRS{number} S{number} VSS 0.85" for number in numbers]
    lines += [f".ends {CELL}"]
    return "\n".join(lines) + "\n"


COUNT = "* finger count\n.csparam fingers={}\n"


class Project(unittest.TestCase):
    def test_benches_read_every_finger_of_the_shunt(self):
        count = check(SHUNT.read_text(), FINGER_COUNT.read_text())
        self.assertGreaterEqual(count, 2)

    def test_every_finger_loop_reads_the_count(self):
        decks = [path for path in sorted(BENCHES.glob("lv_*.sp")) if "xshunt.xf" in path.read_text().lower()]
        self.assertTrue(decks, "no lv deck reads the shunt's fingers")
        for path in decks:
            includes, bounds = bench_loops(path.read_text())
            self.assertTrue(includes, f"{path.name} does not include lv_fingers.inc")
            self.assertTrue(bounds, f"{path.name} reads fingers outside a finger loop")
            self.assertEqual(set(bounds), {"fingers"}, f"{path.name} bounds a finger loop by {bounds}")


class Check(unittest.TestCase):
    def test_matching_count_passes(self):
        self.assertEqual(check(shunt_text(6), COUNT.format(6)), 6)

    def test_continued_instance_passes(self):
        text = shunt_text(2).replace("XF2 D2 GATE S2 VSS", "XF2 D2 GATE\n+ S2 VSS")
        self.assertEqual(check(text, COUNT.format(2)), 2)

    def test_mismatched_count_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(6), COUNT.format(8))
        with self.assertRaises(FingerError):
            check(shunt_text(8), COUNT.format(6))

    def test_finger_of_another_device_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4).replace(f"XF3 D3 GATE S3 VSS {DEVICE}", "XF3 D3 GATE S3 VSS sg13_hv_nmos"),
                  COUNT.format(4))

    def test_gap_in_numbering_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4, numbers=[1, 2, 4, 5]), COUNT.format(4))

    def test_repeated_finger_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4, numbers=[1, 2, 3, 3]), COUNT.format(4))

    def test_device_outside_the_finger_names_fails(self):
        text = shunt_text(4).replace(".ends", f"XM1 VDD GATE VSS VSS {DEVICE} w=1u l=0.13u\n.ends")
        with self.assertRaises(FingerError):
            check(text, COUNT.format(4))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4).replace(CELL, "patch_shunt"), COUNT.format(4))

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4).replace(f".ends {CELL}", ""), COUNT.format(4))

    def test_unparsed_count_line_fails(self):
        with self.assertRaises(FingerError):
            check(shunt_text(4), COUNT.format(4) + ".param fingers=4\n")
        with self.assertRaises(FingerError):
            check(shunt_text(4), "* finger count\n")

    def test_hard_coded_loop_is_found(self):
        text = "* deck\n.include lv_fingers.inc\n.control\nwhile finger <= 24\nend\n.endc\n"
        self.assertEqual(bench_loops(text), (True, ["24"]))


if __name__ == "__main__":
    unittest.main()
