"""TORSA measurements: post scripts that read what a bench wrote and print its figures.

Each module has a main() run by signoff as a bench's post script (`python3 -m measure.snm`,
`python3 -m measure.march`) from the project root, with SIGNOFF_DIR set to the run folder and
SIGNOFF_VDD to the corner's supply. A figure is printed as `name = number`. A measurement that
cannot be made (a missing, garbled or short file) prints no figure: it writes one line starting
`Error:` on stderr and exits non-zero, so the run fails instead of passing on a partial answer.

This module holds what both measurements share: the error type and a reader of the tables that
ngspice's wrdata writes with `set wr_vecnames` (one header line of vector names, then one row
of numbers per point).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

# The project's root: benches/ and the schedule are found from here, whatever the working folder.
ROOT = Path(__file__).resolve().parent.parent


class MeasureError(Exception):
    """The input cannot give a trustworthy figure; the message says why."""


def run_dir():
    """The run folder from SIGNOFF_DIR; an unset or missing folder is an error."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: it names the run folder that holds the bench's output")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR={folder} is not a folder")
    return path


def corner_vdd():
    """The corner's supply in volts from SIGNOFF_VDD; unset or unreadable is an error."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={text!r} is not a supply voltage") from None
    if not (math.isfinite(vdd) and 0.5 <= vdd <= 5.0):
        raise MeasureError(f"SIGNOFF_VDD={text!r} is not a supply voltage")
    return vdd


def read_wrdata(path, names):
    """Read a wrdata table written with wr_vecnames (and, for several vectors, wr_singlescale).

    Returns {name: numpy array} for each of `names` (lower case, as in the header, e.g. 'time',
    'v(q0)'). The file must exist, have a header line holding every wanted name, and below it
    only rows with one finite number per header column; at least two rows. Anything else raises
    MeasureError naming the file and the line.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1].lower().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: the header line lacks {', '.join(missing)} (it holds: {' '.join(header)})")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: the header line names a column twice")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows of data")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def fail(module, error):
    """Report a measurement that cannot be made: one line on stderr, exit code 1."""
    print(f"Error: {module}: {error}", file=sys.stderr)
    return 1
