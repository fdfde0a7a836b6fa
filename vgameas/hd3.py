import argparse
import re

import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file, run_folder
from vgameas.spectrum import harmonics

FREQUENCY = 2e6
PERIODS = 10
HD3_LIMIT_DBC = -40


def measure(path):
    time, vout = read_table(path, ["time", "vout"])
    return harmonics(time, vout, FREQUENCY, periods=PERIODS)


def level_at_limit(levels, hd3_dbc, limit_dbc=HD3_LIMIT_DBC):
    """Output level where HD3 first rises through the limit.

    Levels are taken in order of rising input amplitude and interpolated in
    dB. Returns the level and a bound flag: 0 for a crossing, 1 when no
    level reaches the limit (the largest level is a lower bound), -1 when
    the first level already exceeds it (that level is an upper bound).
    """
    levels = np.asarray(levels, dtype=float)
    hd3_dbc = np.asarray(hd3_dbc, dtype=float)
    if levels.size == 0 or levels.shape != hd3_dbc.shape or np.any(levels <= 0):
        raise ValueError("levels must be positive and match the HD3 values")

    above = np.flatnonzero(hd3_dbc >= limit_dbc)
    if above.size == 0:
        return float(levels.max()), 1
    index = int(above[0])
    if index == 0:
        return float(levels[0]), -1

    # Crossing in dB of output level
    low, high = 20 * np.log10(levels[index - 1 : index + 1])
    below_dbc, above_dbc = hd3_dbc[index - 1], hd3_dbc[index]
    level_db = low + (limit_dbc - below_dbc) * (high - low) / (above_dbc - below_dbc)
    return float(10 ** (level_db / 20)), 0


def maximum_gain_files(folder):
    numbered = {}
    for path in folder.glob("tran_max_*.txt"):
        match = re.fullmatch(r"tran_max_(\d+)\.txt", path.name)
        if match:
            numbered[int(match.group(1))] = path
    if not numbered:
        raise DataError(f"{folder}: no tran_max_N.txt files")
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        raise DataError(f"{folder}: tran_max files are not numbered 1 to N ({sorted(numbered)})")
    return [numbered[number] for number in sorted(numbered)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vgameas.hd3")
    parser.add_argument(
        "--twenty-only",
        action="store_true",
        help="judge the 20 dB file alone and print hd3_ok, with no maximum-gain levels",
    )
    arguments = parser.parse_args(argv)

    # 20 dB gain
    nominal = measure(run_file("tran_20db.txt"))
    print_figure("hd3_dbc", nominal.hd3_dbc)
    print_figure("vout_mvpp", 1e3 * nominal.fundamental_pp)
    if arguments.twenty_only:
        print_figure("hd3_ok", int(nominal.hd3_dbc <= HD3_LIMIT_DBC))
        return

    # Maximum gain, rising input
    results = [measure(path) for path in maximum_gain_files(run_folder())]
    level, bound = level_at_limit(
        [result.fundamental_pp for result in results], [result.hd3_dbc for result in results]
    )
    print_figure("vout40_mvpp", 1e3 * level)
    print_figure("vout40_bound", bound)


if __name__ == "__main__":
    main()
