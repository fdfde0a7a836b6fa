import argparse
from pathlib import Path

import numpy as np

from vgameas.data import DataError, print_figure, read_table, uniform_step
from vgameas.linefit import linear_span, total_span

FREQUENCY = 2e6
ECHO_PERIODS = 6  # whole periods of the tone about each echo centre
SPAN_DB = 40      # span of the specification's linear range


def tone_phasor(time, signal, centre, frequency=FREQUENCY, periods=ECHO_PERIODS):
    """Complex amplitude of the tone over whole periods centred on one time."""
    step = uniform_step(time)
    half = periods / (2 * frequency)
    inside = (time >= centre - half - step / 2) & (time < centre + half - step / 2)
    count = np.count_nonzero(inside)
    if abs(count * step * frequency - periods) > 1e-3 * periods:
        raise DataError(f"the echo at {centre:.4g} s does not lie whole inside the record")
    kernel = np.exp(-2j * np.pi * frequency * time[inside])
    return 2 * np.dot(signal[inside], kernel) / count


def echo_gains(time, vout, source, vc, centres, frequency=FREQUENCY):
    """Gain in dB from the source to the output at each echo, with vc at its centre."""
    time, vout, source, vc = (np.asarray(v, dtype=float) for v in (time, vout, source, vc))
    if not (time.shape == vout.shape == source.shape == vc.shape):
        raise DataError("the ramp's columns differ in length")
    gains = []
    for centre in centres:
        into = tone_phasor(time, source, centre, frequency)
        if abs(into) == 0:
            raise DataError(f"no echo in the source at {centre:.4g} s")
        gains.append(20 * np.log10(abs(tone_phasor(time, vout, centre, frequency) / into)))
    return np.array(gains), np.interp(centres, time, vc)


def best_window(vc, gain_db, span_db=SPAN_DB):
    """Window of at least span_db whose least-squares line has the smallest worst deviation.

    Returns the worst deviation and the window's ends in vc.
    """
    vc, gain_db = (np.asarray(v, dtype=float) for v in (vc, gain_db))
    best = None
    for start in range(vc.size - 1):
        reach = np.abs(gain_db[start:] - gain_db[start])
        beyond = np.flatnonzero(reach >= span_db)
        if beyond.size == 0:
            break
        stop = start + beyond[0] + 1
        x, y = vc[start:stop], gain_db[start:stop]
        worst = float(np.max(np.abs(y - np.polyval(np.polyfit(x, y, 1), x))))
        if best is None or worst < best[0]:
            best = (worst, float(x[0]), float(x[-1]))
    if best is None:
        raise DataError(f"the gain spans less than {span_db} dB")
    return best


def ramp(folder, centres):
    time, vout, vc = read_table(Path(folder) / "ramp.txt", ["time", "vout", "vc"])
    source_time, source = read_table(Path(folder) / "ramp_source.txt", ["time", "vsrc"])
    if source_time.shape != time.shape or np.max(np.abs(source_time - time)) > 1e-15:
        raise DataError("the source and output records have different time grids")
    gains, vc_centres = echo_gains(time, vout, source, vc, centres)
    fit = linear_span(vc_centres, gains)
    print_figure("echoes", len(centres))
    print_figure("ramp_span_db", total_span(gains))
    print_figure("ramp_linear_span_db", fit.span_db)
    print_figure("ramp_worst_db", fit.worst_residual_db)
    print_figure("ramp_slope_db_per_v", fit.slope_db_per_v)
    print_figure("ramp_first_gain_db", gains[0])
    print_figure("ramp_last_gain_db", gains[-1])


def linearity(folder):
    vc, gain_db = read_table(Path(folder) / "linearity.txt", ["vc", "gain_db"])
    steps = np.diff(vc)
    if np.max(np.abs(steps - 1e-3)) > 1e-6:
        raise DataError("the linearity sweep is not in 1 mV steps")
    fit = linear_span(vc, gain_db)
    print_figure("points", vc.size)
    print_figure("span_db", total_span(gain_db))
    print_figure("linear_span_db", fit.span_db)
    print_figure("worst_db", fit.worst_residual_db)
    print_figure("slope_db_per_v", fit.slope_db_per_v)
    print_figure("vc_low", fit.vc_low)
    print_figure("vc_high", fit.vc_high)
    worst, low, high = best_window(vc, gain_db)
    print_figure("line40_worst_db", worst)
    print_figure("line40_vc_low", low)
    print_figure("line40_vc_high", high)


def main():
    parser = argparse.ArgumentParser(description="Figures of the model's long records")
    parser.add_argument("record", choices=["ramp", "linearity"])
    parser.add_argument("folder")
    parser.add_argument("--echoes", type=float, nargs="*", default=[], help="echo centres in us")
    arguments = parser.parse_args()
    if arguments.record == "ramp":
        if len(arguments.echoes) < 2:
            raise SystemExit("the ramp needs at least two echo centres")
        ramp(arguments.folder, np.array(arguments.echoes) * 1e-6)
    else:
        linearity(arguments.folder)


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        raise SystemExit(f"model record: {error}") from None
