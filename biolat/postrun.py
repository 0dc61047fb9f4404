"""Common frame of the bench post scripts."""

import os
import sys
from pathlib import Path

from biolat.measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(measure):
    """Print the figures that measure returns, or fail with its error."""
    try:
        figures = measure(run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
