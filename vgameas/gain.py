import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file
from vgameas.interp import pchip
from vgameas.linefit import linear_span, total_span

LINEAR_SPAN_DB = 40  # span that linear_ok asks for
FIT_STEP_V = 0.01  # grid of the line fit
VC_MIN, VC_MAX = 0.3, 1.4  # ends of the control range
FIXED_VC = {"gain_0v6_db": 0.6, "gain_0v8_db": 0.8, "gain_1v0_db": 1.0}  # gain at fixed vc, for spread and drift


def fit_grid(vc, gain_db, step=FIT_STEP_V):
    """The sweep carried onto a 10 mV grid for the line fit.

    The bench sweeps vc coarsely, and the smooth law is interpolated between
    its points, so the window's ends resolve to the fit grid.
    """
    vc = np.asarray(vc, dtype=float)
    count = int(round((vc[-1] - vc[0]) / step)) + 1
    grid = np.round(vc[0] + step * np.arange(count), 9)
    grid[-1] = min(grid[-1], vc[-1])
    return grid, pchip(vc, gain_db, grid)


def gain_at(vc, gain_db, point):
    """Gain at a swept point of vc; the sweep must hold it."""
    match = np.abs(vc - point) < 1e-3
    if not np.any(match):
        raise DataError(f"the sweep has no point at vc = {point} V")
    return float(gain_db[np.argmax(match)])


def end_gains(vc, gain_db):
    """Gain at the ends of the control range."""
    return gain_at(vc, gain_db, VC_MIN), gain_at(vc, gain_db, VC_MAX)


def main():
    vc, gain_db = read_table(run_file("gain.txt"), ["vc", "gain_db"])
    gain_min_db, gain_max_db = end_gains(vc, gain_db)
    grid, fine_db = fit_grid(vc, gain_db)
    fit = linear_span(grid, fine_db)

    print_figure("span_db", total_span(gain_db))
    print_figure("linear_span_db", fit.span_db)
    print_figure("linear_ok", 1 if fit.span_db >= LINEAR_SPAN_DB else 0)
    print_figure("slope_db_per_v", fit.slope_db_per_v)
    print_figure("vc_low", fit.vc_low)
    print_figure("vc_high", fit.vc_high)
    print_figure("window_v", fit.vc_high - fit.vc_low)
    print_figure("gain_min_db", gain_min_db)
    print_figure("gain_max_db", gain_max_db)
    for name, point in FIXED_VC.items():
        print_figure(name, gain_at(vc, gain_db, point))


if __name__ == "__main__":
    main()
