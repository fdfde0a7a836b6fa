import argparse
import os

from vgameas.data import DataError, print_figure, read_table, run_file
from vgameas.lawfit import fit_law


def print_law(fit):
    law = fit.law
    print_figure("law_i0c_ua", law.i0c * 1e6)
    print_figure("law_k", law.k)
    print_figure("law_u_mv", law.u * 1e3)
    print_figure("law_n", law.n)
    print_figure("law_specific_ua", law.specific * 1e6)
    print_figure("law_theta", law.theta)
    print_figure("law_vc0_v", law.vc0)
    print_figure("law_ia_limit_ua", fit.ia_limit * 1e6)
    print_figure("law_ib_limit_ua", fit.ib_limit * 1e6)
    print_figure("law_fit_db", fit.worst_db)
    print_figure("law_vc_low", fit.vc_low)
    print_figure("law_vc_high", fit.vc_high)


def corner_temperature():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise DataError("SIGNOFF_TEMP is not set")
    return float(temperature)


TEMPERATURES = (0.0, 70.0)  # ends of the specified range


def temperature_drift(cold, hot):
    """Change of u (in %) and of the centre (in mV) from the cold law to the hot one."""
    return 100 * (hot.law.u / cold.law.u - 1), 1e3 * (hot.law.vc0 - cold.law.vc0)


def main():
    parser = argparse.ArgumentParser(prog="law")
    parser.add_argument("--temperatures", action="store_true",
                        help="fit law_0c.txt and law_70c.txt and print the drift of u and of the centre")
    arguments = parser.parse_args()
    if not arguments.temperatures:
        vc, ia, ib = read_table(run_file("law.txt"), ["vc", "ia", "ib"])
        print_law(fit_law(vc, ia, ib, corner_temperature()))
        return

    fits = []
    for temp_c in TEMPERATURES:
        vc, ia, ib = read_table(run_file(f"law_{temp_c:.0f}c.txt"), ["vc", "ia", "ib"])
        fits.append(fit_law(vc, ia, ib, temp_c))
    u_pct, vc0_mv = temperature_drift(*fits)
    for temp_c, fit in zip(TEMPERATURES, fits):
        print_figure(f"law_u_{temp_c:.0f}c_mv", fit.law.u * 1e3)
        print_figure(f"law_vc0_{temp_c:.0f}c_v", fit.law.vc0)
    print_figure("law_u_drift_pct", u_pct)
    print_figure("law_vc0_drift_mv", vc0_mv)


if __name__ == "__main__":
    main()
