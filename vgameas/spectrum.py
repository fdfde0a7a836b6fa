from dataclasses import dataclass

import numpy as np

from vgameas.data import DataError, uniform_step

COHERENCE_SAMPLES = 0.01  # allowed misfit of the record length, in samples
LOBE_BINS = 4  # half-width of the Blackman-Harris main lobe
FLOOR = 1e-15  # ratio floor that keeps an ideal tone out of log(0)
DRIFT_ORDERS = 5  # harmonics fitted along with the drift


@dataclass(frozen=True)
class Harmonics:
    amplitude: float  # fundamental, peak
    peak_to_peak: float  # whole segment less its mean and drift
    hd2_dbc: float
    hd3_dbc: float
    coherent: bool

    @property
    def fundamental_pp(self):
        return 2.0 * self.amplitude


def _blackman_harris(size):
    phase = 2.0 * np.pi * np.arange(size) / size
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def _remove_drift(time, signal, frequency, samples_per_period):
    """Subtract the mean and a straight-line drift.

    The drift is fitted together with the low harmonics, because a tone over
    whole periods correlates with a ramp and a plain detrend would bend it.
    """
    ramp = (time - time.mean()) / (time[-1] - time[0])
    phase = 2 * np.pi * frequency * (time - time[0])
    orders = range(1, min(DRIFT_ORDERS, int(samples_per_period / 2 - 1)) + 1)
    columns = [np.ones_like(ramp), ramp]
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients = np.linalg.lstsq(np.stack(columns, axis=1), signal, rcond=None)[0]
    return signal - coefficients[0] - coefficients[1] * ramp


def harmonics(time, signal, frequency, periods=10):
    """Fundamental and 2nd and 3rd harmonic of a tone from an FFT.

    Uses the last whole periods of a record on a uniform grid, less their
    mean and linear drift. A record that holds a whole number of samples in
    those periods is taken with a plain FFT. Otherwise a Blackman-Harris
    window is applied and each harmonic's power is summed over its main lobe.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise DataError("time and signal differ in length")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("frequency must be positive and periods a whole number")
    periods = int(periods)
    step = uniform_step(time)

    # Segment of whole periods from the end
    exact = periods / (frequency * step)
    size = int(round(exact))
    if size > signal.size:
        raise DataError(
            f"record holds {signal.size * step * frequency:.3g} periods, {periods} asked for"
        )
    if 3 * periods >= size / 2:
        raise DataError(f"{size / periods:.3g} samples per period cannot carry the 3rd harmonic")
    segment = _remove_drift(time[-size:], signal[-size:], frequency, size / periods)
    coherent = abs(exact - size) <= COHERENCE_SAMPLES

    # Harmonic amplitudes
    if coherent:
        spectrum = np.fft.rfft(segment)
        peaks = [2.0 * abs(spectrum[order * periods]) / size for order in (1, 2, 3)]
    else:
        if periods <= 2 * LOBE_BINS:
            raise DataError(
                f"a record that is not coherent needs more than {2 * LOBE_BINS} periods"
            )
        window = _blackman_harris(size)
        power = np.abs(np.fft.rfft(segment * window)) ** 2
        scale = size * np.sum(window**2)
        peaks = []
        for order in (1, 2, 3):
            centre = int(round(order * periods * size / exact))
            if centre + LOBE_BINS >= power.size:
                raise DataError("the 3rd harmonic's lobe reaches the Nyquist frequency")
            lobe = power[centre - LOBE_BINS : centre + LOBE_BINS + 1]
            peaks.append(2.0 * np.sqrt(lobe.sum() / scale))

    fundamental = peaks[0]
    if not fundamental > 0:
        raise DataError("no tone at the given frequency")
    ratio = [max(peak / fundamental, FLOOR) for peak in peaks[1:]]
    return Harmonics(
        amplitude=float(fundamental),
        peak_to_peak=float(segment.max() - segment.min()),
        hd2_dbc=float(20 * np.log10(ratio[0])),
        hd3_dbc=float(20 * np.log10(ratio[1])),
        coherent=bool(coherent),
    )
