import os
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A data file that is missing, short or garbled."""


def read_table(path, names):
    """Read named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns a list of float arrays in the order of names.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")

    with path.open() as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    # Header
    header = [name.lower() for name in lines[0]]
    columns = []
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise DataError(f"{path}: no column {name!r} in {' '.join(lines[0])}")
        if count > 1:
            raise DataError(f"{path}: column {name!r} appears {count} times")
        columns.append(header.index(name.lower()))

    # Rows
    rows = lines[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data rows, at least 2 needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DataError(f"{path}, line {number}: {len(row)} fields for {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: non-numeric entry ({error})") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise DataError(f"{path}, line {row}: NaN or infinite entry")

    return [table[:, column].copy() for column in columns]


def run_folder():
    """Run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    return folder


def run_file(name):
    """Path of a file in the run folder."""
    return run_folder() / name


def print_figure(name, value):
    """Print one figure as a name = number line."""
    value = float(value)
    if not np.isfinite(value):
        raise DataError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def uniform_step(time, tolerance=1e-3):
    """Step of a uniform time grid; raises if the grid is not uniform."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise DataError("time needs at least two samples")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > tolerance * step:
        raise DataError(
            f"time grid is not uniform (steps {steps.min():.4g} to {steps.max():.4g})"
        )
    return step
