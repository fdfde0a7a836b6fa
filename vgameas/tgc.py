import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file
from vgameas.envelope import tone_envelope
from vgameas.linefit import linear_span

FREQUENCY = 2e6
VC_MIN = 0.3
VC_MAX = 1.4
VC_MARGIN = 0.01
STEP_THRESHOLD = 0.85  # vc halfway between the ends of the control range
BAND_DB = 1.0
REFERENCE_TIME = 3e-6  # final stretch that sets the settled amplitude


def ramp(time, vout, vc, frequency=FREQUENCY):
    """Envelope span in dB and its line fit against vc over the ramp.

    The ramp holds the periods from the first to the last one whose vc,
    taken at the period centre, lies inside the control range less the
    margin. Returns the span and the LineFit of the envelope in dB.
    """
    centres, amplitudes = tone_envelope(time, vout, frequency)
    vc_centre = np.interp(centres, time, vc)

    inside = np.flatnonzero((vc_centre >= VC_MIN + VC_MARGIN) & (vc_centre <= VC_MAX - VC_MARGIN))
    if inside.size < 2:
        raise DataError(f"{inside.size} periods inside the control range, at least 2 needed")
    chosen = slice(inside[0], inside[-1] + 1)
    if np.any(amplitudes[chosen] <= 0):
        raise DataError("tone vanishes during the ramp")
    level_db = 20 * np.log10(amplitudes[chosen])

    span_db = float(level_db.max() - level_db.min())
    return span_db, linear_span(vc_centre[chosen], level_db)


def recovery(time, vout, vc, frequency=FREQUENCY):
    """Time from a falling vc step to the settled output amplitude.

    The step is the first sample where vc falls through the threshold. The
    result runs to the centre of the first period from which on every
    period stays within the band of the mean amplitude over the final
    stretch of the record.
    """
    time = np.asarray(time, dtype=float)
    vc = np.asarray(vc, dtype=float)
    below = vc < STEP_THRESHOLD
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if falls.size == 0:
        raise DataError(f"vc never falls through {STEP_THRESHOLD} V")
    step_time = time[falls[0] + 1]

    centres, amplitudes = tone_envelope(time, vout, frequency)
    period = 1.0 / frequency
    starts = centres - 0.5 * period
    after = starts >= step_time - 1e-6 * period

    # Settled amplitude
    final = starts >= time[-1] - REFERENCE_TIME - 1e-6 * period
    if not np.any(final) or not np.all(after[final]):
        raise DataError("record ends less than the reference stretch after the step")
    reference = amplitudes[final].mean()
    if not reference > 0:
        raise DataError("no tone at the end of the record")

    # First period that stays in the band
    with np.errstate(divide="ignore"):
        deviation_db = 20 * np.log10(amplitudes / reference)
    outside = np.flatnonzero(after & ~(np.abs(deviation_db) <= BAND_DB))
    settled = outside[-1] + 1 if outside.size else int(np.flatnonzero(after)[0])
    if settled >= centres.size:
        raise DataError("output amplitude does not settle within the band")
    return float(centres[settled] - step_time)


def main():
    # Time-gain ramp
    time, vout, vc = read_table(run_file("ramp.txt"), ["time", "vout", "vc"])
    span_db, fit = ramp(time, vout, vc)
    print_figure("ramp_span_db", span_db)
    print_figure("ramp_linear_db", fit.worst_residual_db)
    print_figure("ramp_linear_span_db", fit.span_db)

    # Gain reset
    time, vout, vc = read_table(run_file("reset.txt"), ["time", "vout", "vc"])
    print_figure("recovery_us", 1e6 * recovery(time, vout, vc))


if __name__ == "__main__":
    main()
