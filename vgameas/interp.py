import numpy as np


def pchip(x, y, x_new):
    """Shape-preserving piecewise cubic (Fritsch-Carlson) through the points.

    The curve never overshoots the data, so a monotonic sweep stays
    monotonic between its points. x_new must lie inside the data's range.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    x_new = np.asarray(x_new, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("x and y need the same length, at least 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(x_new))):
        raise ValueError("interpolation needs finite values")
    step = np.diff(x)
    if not np.all(step > 0):
        raise ValueError("x must rise strictly")
    span = 1e-9 * (x[-1] - x[0])
    if np.any(x_new < x[0] - span) or np.any(x_new > x[-1] + span):
        raise ValueError("x_new reaches outside the data")

    # Slopes: harmonic mean of the neighbours, zero at a turn
    secant = np.diff(y) / step
    slope = np.zeros_like(y)
    slope[0], slope[-1] = secant[0], secant[-1]
    for k in range(1, x.size - 1):
        if secant[k - 1] * secant[k] > 0:
            left = 2 * step[k] + step[k - 1]
            right = step[k] + 2 * step[k - 1]
            slope[k] = (left + right) / (left / secant[k - 1] + right / secant[k])

    # Hermite segments
    index = np.clip(np.searchsorted(x, x_new, side="right") - 1, 0, x.size - 2)
    width = step[index]
    t = np.clip((x_new - x[index]) / width, 0.0, 1.0)
    return (
        (2 * t**3 - 3 * t**2 + 1) * y[index]
        + (t**3 - 2 * t**2 + t) * width * slope[index]
        + (-2 * t**3 + 3 * t**2) * y[index + 1]
        + (t**3 - t**2) * width * slope[index + 1]
    )
