from vgameas.data import print_figure, read_table, run_file
from vgameas.linefit import linear_span, total_span

LINEAR_SPAN_DB = 40  # span that linear_ok asks for


def main():
    vc, gain_db = read_table(run_file("gain.txt"), ["vc", "gain_db"])
    fit = linear_span(vc, gain_db)

    print_figure("span_db", total_span(gain_db))
    print_figure("linear_span_db", fit.span_db)
    print_figure("linear_ok", 1 if fit.span_db >= LINEAR_SPAN_DB else 0)
    print_figure("slope_db_per_v", fit.slope_db_per_v)
    print_figure("vc_low", fit.vc_low)
    print_figure("vc_high", fit.vc_high)
    print_figure("window_v", fit.vc_high - fit.vc_low)


if __name__ == "__main__":
    main()
