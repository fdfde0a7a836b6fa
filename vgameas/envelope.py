import numpy as np

from vgameas.data import DataError, uniform_step


def tone_envelope(time, signal, frequency):
    """Amplitude of a tone over each whole period of a record.

    Periods start at the first sample. Each amplitude is a single-bin DFT at
    the tone frequency over exactly one period, so an offset drops out. A
    drift is taken out too, as the local slope of the whole-period means.
    Returns the period centre times and the peak amplitudes.
    """
    centres, amplitudes, _ = tone_periods(time, signal, frequency)
    return centres, amplitudes


def tone_periods(time, signal, frequency):
    """Period centres, tone amplitudes and signal means over whole periods.

    The mean over one whole period of the tone is the baseline on which the
    tone rides. See tone_envelope for the amplitudes.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise DataError("time and signal differ in length")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    step = uniform_step(time)
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if count < 1:
        raise DataError("record is shorter than one period of the tone")
    if period < 4 * step:
        raise DataError(f"{period / step:.3g} samples per period are too few")

    centres = time[0] + (np.arange(count) + 0.5) * period
    means = np.empty(count)
    tone = np.empty(count, dtype=complex)
    flat = np.empty(count, dtype=complex)
    ramp = np.empty(count, dtype=complex)
    for index in range(count):
        begin = centres[index] - 0.5 * period
        end = begin + period

        # Samples of this period, with the edges interpolated
        first = np.searchsorted(time, begin, side="right")
        last = np.searchsorted(time, end, side="left")
        t = np.concatenate([[begin], time[first:last], [end]])
        x = np.concatenate(
            [[np.interp(begin, time, signal)], signal[first:last], [np.interp(end, time, signal)]]
        )

        # Trapezoid sums, equal to a plain DFT on a whole-sample period
        weights = np.zeros(t.size)
        weights[1:] += 0.5 * np.diff(t)
        weights[:-1] += 0.5 * np.diff(t)
        kernel = weights * np.exp(-2j * np.pi * frequency * (t - begin))
        means[index] = np.dot(weights, x) / period
        tone[index] = np.dot(kernel, x)
        flat[index] = kernel.sum()
        ramp[index] = np.dot(kernel, t - centres[index])

    # Drift from neighbouring period means
    if count == 1:
        slope = np.zeros(1)
    else:
        slope = np.gradient(means, period, edge_order=2 if count > 2 else 1)

    # The flat term is zero on a whole-sample period and cancels the offset otherwise
    amplitudes = 2.0 * np.abs(tone - means * flat - slope * ramp) / period
    return centres, amplitudes, means


def window_mean(time, signal, begin, end):
    """Mean of a signal from begin to end, trapezoid rule with interpolated edges."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise DataError("time and signal differ in length")
    if not end > begin:
        raise ValueError("window must have a positive length")
    if begin < time[0] or end > time[-1]:
        raise DataError(f"window {begin:.4g} to {end:.4g} s lies outside the record")
    first = np.searchsorted(time, begin, side="right")
    last = np.searchsorted(time, end, side="left")
    t = np.concatenate([[begin], time[first:last], [end]])
    x = np.concatenate([[np.interp(begin, time, signal)], signal[first:last], [np.interp(end, time, signal)]])
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (end - begin))
