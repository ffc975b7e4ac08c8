"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasError(RuntimeError):
    """A simulator output that can't be read or doesn't hold a measurable signal."""


def read_table(path, columns, min_rows=8):
    """Return {name: array} for the scale column and the named columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no simulator output (missing file)")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty simulator output")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasError(f"{path}: columns {missing} not in header {header}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: unparsable line {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in [header[0], *columns]}
    table["scale"] = data[:, 0]
    return table


def finite_float(text, what):
    """The number in text, or MeasError naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{what}: unparsable value {text!r}") from None
    if not math.isfinite(value):
        raise MeasError(f"{what}: non-finite value {text!r}")
    return value


def strictly_increasing(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasError(f"{what} is not strictly increasing (garbled or merged sweep)")


# ngspice's note when an operating point needed the pseudo-transient; that point's values are
# wherever the ramp stopped, so nothing that starts from it is defined
FALLBACK = "Transient op started"


def converged_operating_points(folder):
    """Fail unless the bench's simulator log is there and no operating point fell back."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasError(f"{log}: no simulator log, so the operating points can't be checked")
    if FALLBACK in log.read_text(errors="replace"):
        raise MeasError(f"{log}: an operating point converged only by the transient fallback, "
                        "so the values that start from it are not defined")


def run_script(main, name):
    """Entry of a post script or command: a MeasError is a failed run with a clear message."""
    try:
        sys.exit(main())
    except MeasError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
