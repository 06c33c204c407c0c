"""Shared frame of the benches' post scripts and command benches."""

import os
import sys

from .wave import MeasureError, read_wrdata


def run_data(name):
    """A waveform file that the bench wrote in its run folder."""
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def run(main, name):
    """Call main; a measure that cannot be made ends the run with a non-zero exit,
    so signoff counts the figure as missing rather than met."""
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
