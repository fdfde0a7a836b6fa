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


def main():
    vc, ia, ib = read_table(run_file("law.txt"), ["vc", "ia", "ib"])
    print_law(fit_law(vc, ia, ib, corner_temperature()))


if __name__ == "__main__":
    main()
