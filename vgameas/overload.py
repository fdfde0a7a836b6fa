from vgameas.data import print_figure, read_table, run_file
from vgameas.recovery import falling_edge, settle

FREQUENCY = 2e6


def recovery(time, vout, burst, frequency=FREQUENCY):
    """Recovery of the small tone and its baseline after the burst gate falls."""
    return settle(time, vout, falling_edge(time, burst, 0.5), frequency)


def main():
    time, vout, burst = read_table(run_file("overload.txt"), ["time", "vout", "burst"])
    result = recovery(time, vout, burst)
    print_figure("recovery_us", 1e6 * result.settled_s)
    print_figure("envelope_recovery_us", 1e6 * result.envelope_s)
    print_figure("baseline_1us_mv", 1e3 * result.baseline_probe)
    print_figure("tone_mv", 1e3 * result.amplitude)


if __name__ == "__main__":
    main()
