import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file
from vgameas.gain import FIXED_VC, fit_grid, gain_at
from vgameas.linefit import linear_span

DRIFT_RANGE_V = (0.6, 1.05)  # control voltages over which the drift is judged
COLUMNS = ["vc", "gain_0c_db", "gain_70c_db"]


def read_sweeps(path):
    """Control voltage and the gain at 0 and 70 C, with vc rising on a shared grid."""
    vc, cold_db, hot_db = read_table(path, COLUMNS)
    if np.any(np.diff(vc) <= 0):
        raise DataError(f"{path}: vc does not rise")
    return vc, cold_db, hot_db


def largest_change(vc, cold_db, hot_db, vc_range=DRIFT_RANGE_V):
    """Largest |hot - cold| over the swept points inside vc_range, and the vc where it falls.

    Both ends of the range must be swept, so a short sweep cannot pass on a part of it.
    """
    low, high = vc_range
    for end in (low, high):
        gain_at(vc, cold_db, end)
    inside = (vc >= low - 1e-6) & (vc <= high + 1e-6)
    change = np.abs(hot_db[inside] - cold_db[inside])
    worst = int(np.argmax(change))
    return float(change[worst]), float(vc[inside][worst])


def main():
    vc, cold_db, hot_db = read_sweeps(run_file("gain_temp.txt"))
    for name, point in FIXED_VC.items():
        stem = name.removesuffix("_db")
        print_figure(f"{stem}_0c_db", gain_at(vc, cold_db, point))
        print_figure(f"{stem}_70c_db", gain_at(vc, hot_db, point))
    for temp_c, gain_db in ((0, cold_db), (70, hot_db)):
        print_figure(f"slope_{temp_c}c_db_per_v", linear_span(*fit_grid(vc, gain_db)).slope_db_per_v)
    drift_db, drift_vc = largest_change(vc, cold_db, hot_db)
    print_figure("drift_db", drift_db)
    print_figure("drift_vc", drift_vc)


if __name__ == "__main__":
    main()
