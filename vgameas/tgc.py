import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file
from vgameas.envelope import tone_envelope
from vgameas.linefit import linear_span
from vgameas.recovery import falling_edge, settle

FREQUENCY = 2e6
VC_MIN = 0.3
VC_MAX = 1.4
VC_MARGIN = 0.01
STEP_THRESHOLD = 0.85  # vc halfway between the ends of the control range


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
    """Recovery of the tone and its baseline after vc falls through the threshold."""
    return settle(time, vout, falling_edge(time, vc, STEP_THRESHOLD), frequency)


def main():
    # Time-gain ramp
    time, vout, vc = read_table(run_file("ramp.txt"), ["time", "vout", "vc"])
    span_db, fit = ramp(time, vout, vc)
    print_figure("ramp_span_db", span_db)
    print_figure("ramp_linear_db", fit.worst_residual_db)
    print_figure("ramp_linear_span_db", fit.span_db)

    # Gain reset
    time, vout, vc = read_table(run_file("reset.txt"), ["time", "vout", "vc"])
    reset = recovery(time, vout, vc)
    print_figure("recovery_us", 1e6 * reset.settled_s)
    print_figure("envelope_recovery_us", 1e6 * reset.envelope_s)
    print_figure("baseline_1us_mv", 1e3 * reset.baseline_probe)
    print_figure("reset_tone_mv", 1e3 * reset.amplitude)


if __name__ == "__main__":
    main()
