from dataclasses import dataclass

import numpy as np

from vgameas.data import DataError
from vgameas.envelope import tone_periods, window_mean

BAND_DB = 1.0  # envelope band about the settled amplitude
BASELINE_SHARE = 0.1  # baseline band as a share of the settled amplitude
REFERENCE_TIME = 3e-6  # final stretch that sets the settled state
PROBE_TIME = 1e-6  # baseline shift is read this long after the event
STILL_SHARE = 0.25  # largest baseline movement over the reference stretch, in bands


@dataclass(frozen=True)
class Recovery:
    envelope_s: float  # until the envelope stays within the band
    settled_s: float  # until the baseline stays within its band too
    baseline_probe: float  # baseline over the period centred PROBE_TIME after the event
    amplitude: float  # settled tone amplitude
    baseline: float  # settled baseline


def falling_edge(time, signal, threshold):
    """Time of the first sample where a signal falls through a threshold."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < threshold
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if falls.size == 0:
        raise DataError(f"signal never falls through {threshold:g}")
    return float(time[falls[0] + 1])


def settle(time, vout, event_time, frequency):
    """Recovery of a tone and of its baseline after an event.

    The settled amplitude and baseline are the means over the final stretch
    of the record, where the baseline (the output's mean over each tone
    period) must itself be still. Each time runs from the event to the
    centre of the first period from which on every period stays in band:
    the envelope within BAND_DB of the settled amplitude, and for the
    settled time also the baseline within BASELINE_SHARE of that amplitude
    of the settled baseline.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    centres, amplitudes, means = tone_periods(time, vout, frequency)
    period = 1.0 / frequency
    starts = centres - 0.5 * period
    after = starts >= event_time - 1e-6 * period

    # Settled state
    final = starts >= time[-1] - REFERENCE_TIME - 1e-6 * period
    if not np.any(final) or not np.all(after[final]):
        raise DataError("record ends less than the reference stretch after the event")
    amplitude = amplitudes[final].mean()
    if not amplitude > 0:
        raise DataError("no tone at the end of the record")
    baseline = means[final].mean()
    band = BASELINE_SHARE * amplitude
    # A baseline still decaying here would bias the reference and shorten the time
    spread = means[final].max() - means[final].min()
    if spread > STILL_SHARE * band:
        raise DataError(
            f"baseline still moves by {spread:.3g} over the reference stretch, "
            f"more than {STILL_SHARE:g} of its band of {band:.3g}; the record is too short"
        )

    # First period from which on each test holds
    with np.errstate(divide="ignore"):
        deviation_db = 20 * np.log10(amplitudes / amplitude)
    in_envelope = np.abs(deviation_db) <= BAND_DB
    in_baseline = np.abs(means - baseline) <= band

    def first_settled(held):
        outside = np.flatnonzero(after & ~held)
        index = outside[-1] + 1 if outside.size else int(np.flatnonzero(after)[0])
        if index >= centres.size:
            raise DataError("output does not settle within the record")
        return float(centres[index] - event_time)

    # Baseline shift shortly after the event
    probe = event_time + PROBE_TIME
    shift = window_mean(time, vout, probe - 0.5 * period, probe + 0.5 * period) - baseline

    return Recovery(
        envelope_s=first_settled(in_envelope),
        settled_s=first_settled(in_envelope & in_baseline),
        baseline_probe=shift,
        amplitude=float(amplitude),
        baseline=float(baseline),
    )
