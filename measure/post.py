"""Running a measurement as a bench's post step."""

import os
import sys

from measure.waveform import WaveformError


def main(arguments, figures, program):
    """Print the figures of one run folder as signoff reads them; 0 on success.

    The folder is the first argument, else signoff's SIGNOFF_DIR. figures takes the folder and
    returns the figures by name.
    """
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"usage: python3 -m {program} RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        print(f"{name} = {text}")
    return 0
