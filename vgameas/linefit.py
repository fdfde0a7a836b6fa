from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LineFit:
    span_db: float  # max minus min gain inside the window
    vc_low: float
    vc_high: float
    slope_db_per_v: float
    worst_residual_db: float  # largest absolute distance from the line


def total_span(gain_db):
    """Max minus min gain over the whole sweep."""
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.size == 0 or not np.all(np.isfinite(gain_db)):
        raise ValueError("gain needs finite values")
    return float(gain_db.max() - gain_db.min())


def linear_span(vc, gain_db, tolerance_db=1.5):
    """Largest gain span over a contiguous window that a straight line fits.

    Every window of two or more sweep points gets its least-squares line,
    and a window counts when every point lies within tolerance_db of it.
    """
    vc = np.asarray(vc, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vc.ndim != 1 or vc.shape != gain_db.shape or vc.size < 2:
        raise ValueError("vc and gain need the same length, at least 2")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(gain_db))):
        raise ValueError("vc and gain need finite values")
    steps = np.diff(vc)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("vc is not a strictly monotonic sweep")
    if tolerance_db <= 0:
        raise ValueError("tolerance must be positive")

    # Centre the sweep to keep the sums well conditioned
    x = vc - vc.mean()
    y = gain_db
    zero = np.zeros(1)
    sum_x = np.concatenate([zero, np.cumsum(x)])
    sum_y = np.concatenate([zero, np.cumsum(y)])
    sum_xx = np.concatenate([zero, np.cumsum(x * x)])
    sum_xy = np.concatenate([zero, np.cumsum(x * y)])

    size = vc.size
    best = None
    for start in range(size - 1):
        # Lines for every window that begins at start
        stop = np.arange(start + 2, size + 1)
        count = stop - start
        sx = sum_x[stop] - sum_x[start]
        sy = sum_y[stop] - sum_y[start]
        sxx = sum_xx[stop] - sum_xx[start]
        sxy = sum_xy[stop] - sum_xy[start]
        slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
        offset = (sy - slope * sx) / count

        # Residuals, masked beyond each window's end
        points = np.arange(start, size)
        residual = np.abs(y[points][None, :] - slope[:, None] * x[points][None, :] - offset[:, None])
        inside = points[None, :] < stop[:, None]
        worst = np.where(inside, residual, 0.0).max(axis=1)

        running_max = np.maximum.accumulate(y[start:])[1:]
        running_min = np.minimum.accumulate(y[start:])[1:]
        span = running_max - running_min
        span = np.where(worst <= tolerance_db, span, -np.inf)

        pick = int(np.argmax(span))
        if np.isfinite(span[pick]) and (best is None or span[pick] > best[0]):
            best = (span[pick], start, stop[pick], slope[pick], worst[pick])

    span, start, stop, slope, worst = best
    ends = vc[start], vc[stop - 1]
    return LineFit(
        span_db=float(span),
        vc_low=float(min(ends)),
        vc_high=float(max(ends)),
        slope_db_per_v=float(slope),
        worst_residual_db=float(worst),
    )
