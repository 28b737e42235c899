"""Rail maxima of the zap onto a powered rail, from the hbm_powered bench's waveform."""

import sys
from pathlib import Path

from measure import post
from measure.hbm import read_rail, ring_count


def figures(folder):
    """ring_count of one hbm_powered run, counted as for the zap onto the unpowered rail."""
    _, rail, source_current = read_rail(Path(folder) / "hbm_powered_rail.txt")
    return {"ring_count": ring_count(rail, source_current)}


def main(arguments):
    return post.main(arguments, figures, "measure.powered")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
