import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_folder
from vgameas.hd3 import level_at_limit, measure

NOMINAL_MVPP = 200  # level of the HD3 curve, set from the small-signal gain

@dataclass(frozen=True)
class CurvePoint:
    vc: float
    gain_db: float
    input_loss_db: float  # input coupling divider, pins to stage-1 gates
    hd3_dbc: float  # at the nominal level
    vout_mvpp: float  # measured at the nominal level
    vout40_mvpp: float
    vout40_bound: int  # as level_at_limit returns it


def level_files(folder, point_count):
    """curve_POINT_MVPP.txt paths for points 1 to point_count, each in rising level.

    Returns the levels in mVpp and the paths as [point][level]. Every point
    must hold the same levels, among them the nominal one.
    """
    found = {}
    for path in Path(folder).glob("curve_*_*.txt"):
        match = re.fullmatch(r"curve_(\d+)_(\d+)\.txt", path.name)
        if match:
            found[int(match.group(1)), int(match.group(2))] = path
    points = sorted({point for point, _ in found})
    if points != list(range(1, point_count + 1)):
        raise DataError(f"{folder}: curve files for points {points}, expected 1 to {point_count}")
    levels = sorted({level for _, level in found})
    if NOMINAL_MVPP not in levels:
        raise DataError(f"{folder}: no curve file at {NOMINAL_MVPP} mVpp")
    missing = [(p, l) for p in points for l in levels if (p, l) not in found]
    if missing:
        raise DataError(f"{folder}: no curve file for point {missing[0][0]} at {missing[0][1]} mVpp")
    return levels, [[found[p, l] for l in levels] for p in points]


def curve(folder):
    """HD3 at the nominal level and the -40 dBc level at each gain of the sweep."""
    folder = Path(folder)
    vc, gain_db, input_loss_db = read_table(folder / "curve_gain.txt", ["vc", "gain_db", "input_loss_db"])
    targets, files = level_files(folder, vc.size)
    nominal = targets.index(NOMINAL_MVPP)
    points = []
    for index, paths in enumerate(files):
        results = [measure(path) for path in paths]
        levels = np.array([result.fundamental_pp for result in results])
        hd3 = np.array([result.hd3_dbc for result in results])
        level, bound = level_at_limit(levels, hd3)
        points.append(
            CurvePoint(
                vc=float(vc[index]),
                gain_db=float(gain_db[index]),
                input_loss_db=float(input_loss_db[index]),
                hd3_dbc=float(hd3[nominal]),
                vout_mvpp=1e3 * float(levels[nominal]),
                vout40_mvpp=1e3 * level,
                vout40_bound=bound,
            )
        )
    return points


def main():
    for point in curve(run_folder()):
        print_figure("gain_db", point.gain_db)
        print_figure("input_loss_db", point.input_loss_db)
        print_figure("hd3_dbc", point.hd3_dbc)
        print_figure("vout_mvpp", point.vout_mvpp)
        print_figure("vout40_mvpp", point.vout40_mvpp)
        print_figure("vout40_bound", point.vout40_bound)


if __name__ == "__main__":
    main()
