"""Trace files written by ngspice wrdata"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.window import read_window

VREF_WINDOW = read_window()


class TraceError(ValueError):
    """A trace that is missing, garbled or outside what the figure needs."""


def read_columns(path, columns):
    """Read a wrdata file with wr_singlescale set: a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} is missing")
    rows = []
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise TraceError(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise TraceError(f"{path}:{number}: expected {columns} numbers: {line!r}")
        rows.append(values)
    if len(rows) < 3:
        raise TraceError(f"{path}: only {len(rows)} rows")
    return np.array(rows)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def check_window(name, values):
    low, high = VREF_WINDOW
    bad = [v for v in np.atleast_1d(values) if not low <= v <= high]
    if bad:
        raise TraceError(f"{name}: vref {bad[0]:.4f} V is outside {low} to {high} V, so the operating point is not the locked one")


def run_post(main):
    """Run a bench's post step, and turn a bad trace into an error line and a failing exit."""
    try:
        main()
    except TraceError as error:
        print(f"error: {error}")
        sys.exit(1)
