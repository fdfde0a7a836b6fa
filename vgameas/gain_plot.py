import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vgameas.data import read_table
from vgameas.gain import fit_grid
from vgameas.linefit import linear_span


def plot(run, output, label):
    vc, gain_db = read_table(Path(run) / "gain.txt", ["vc", "gain_db"])
    grid, fine_db = fit_grid(vc, gain_db)
    fit = linear_span(grid, fine_db)
    window = (grid >= fit.vc_low - 1e-9) & (grid <= fit.vc_high + 1e-9)
    slope, intercept = np.polyfit(grid[window], fine_db[window], 1)

    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    axes.plot(vc, gain_db, "o", markersize=3, color="#1f3b73", label="simulated, 50 mV steps")
    axes.plot(grid, fine_db, color="#1f3b73", linewidth=0.8)
    axes.plot(grid[window], slope * grid[window] + intercept, "--", color="#c0392b",
              label=f"fitted line, {slope:.1f} dB/V, {fit.span_db:.1f} dB within 1.5 dB")
    axes.set(xlabel="vc (V)", ylabel="gain at 2 MHz (dB)", title=f"Gain against vc, {label}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="PNG of a gain run with its fitted line")
    parser.add_argument("run", help="run folder holding gain.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", default="", help="corner named in the title")
    arguments = parser.parse_args()
    plot(arguments.run, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
