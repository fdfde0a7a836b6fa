import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vgameas.data import DataError

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
BENCH_LOGS = ("run.log", "command.log")  # a deck's log, or a command bench's
LOGS = (*BENCH_LOGS, "post.log")


def read_figures(folder):
    """Figures that a run printed as 'name = number', by name, in the order printed.

    The deck's own lines are in run.log, a command bench's in command.log and
    the post script's in post.log. A run folder with neither bench log, or a
    figure line whose value is not a finite number, fails.
    """
    folder = Path(folder)
    if not any((folder / name).is_file() for name in BENCH_LOGS):
        raise DataError(f"{folder}: no run.log or command.log")
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.fullmatch(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise DataError(f"{path}, line {number}: {match.group(1)} is not a number") from None
            if not np.isfinite(value):
                raise DataError(f"{path}, line {number}: {match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def figure(figures, name, folder=""):
    """The one value printed under a name."""
    values = figures.get(name)
    if not values:
        raise DataError(f"{folder}: no figure {name}")
    if len(values) > 1:
        raise DataError(f"{folder}: figure {name} printed {len(values)} times")
    return values[0]


@dataclass(frozen=True)
class Spread:
    low: float
    low_corner: str
    typical: float
    high: float
    high_corner: str


def spread(values, typical_corner="tt"):
    """Least, typical and greatest of the values by corner; the first corner wins a tie."""
    if typical_corner not in values:
        raise DataError(f"no value at the typical corner {typical_corner}")
    corners = list(values)
    numbers = np.array([values[corner] for corner in corners], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise DataError("values must be finite")
    low = int(np.argmin(numbers))
    high = int(np.argmax(numbers))
    return Spread(
        low=float(numbers[low]),
        low_corner=corners[low],
        typical=float(values[typical_corner]),
        high=float(numbers[high]),
        high_corner=corners[high],
    )
