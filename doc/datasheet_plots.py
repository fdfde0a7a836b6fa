import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from vgameas.data import DataError, read_table
from vgameas.datasheet import figure, read_figures, spread
from vgameas.hd3_curve import curve
from vgameas.linefit import linear_span

CONFIG = "signoff/vga.toml"
CORNERS = ["tt", "ss_1v62_0c", "ss_1v62_70c", "ff_1v98_0c", "ff_1v98_70c"]
BENCHES = ["gain", "response", "noise", "hd3", "hd3_curve", "idd", "tgc", "psrr", "overload"]
MISMATCH_BENCH = "psrr"
MISMATCH_SAMPLES = 30
JOBS = os.cpu_count() or 2
MODEL_RAMP = Path("build/model/ramp.txt")
OUTPUT = Path("doc")
TABLE = Path("build/datasheet/figures.md")
SOURCE = "Made by doc/datasheet_plots.py from signoff sim runs, vga_ctrl and vga_stage extracted"

COLOURS = {
    "tt": "#1f3b73",
    "ss_1v62_0c": "#2e86c1",
    "ss_1v62_70c": "#85c1e9",
    "ff_1v98_0c": "#c0392b",
    "ff_1v98_70c": "#f5b041",
}
LABELS = {
    "tt": "tt 1.8 V 27 C",
    "ss_1v62_0c": "ss 1.62 V 0 C",
    "ss_1v62_70c": "ss 1.62 V 70 C",
    "ff_1v98_0c": "ff 1.98 V 0 C",
    "ff_1v98_70c": "ff 1.98 V 70 C",
}

# TABLE ROWS
# bench, figure, what it is, unit
ROWS = [
    ("gain", "span_db", "Gain span at 2 MHz, vc 0.3 to 1.4 V", "dB"),
    ("gain", "linear_span_db", "Span within 1.5 dB of the fitted line", "dB"),
    ("gain", "slope_db_per_v", "Slope of the fitted line", "dB/V"),
    ("gain", "vc_low", "Fitted window, low end", "V"),
    ("gain", "vc_high", "Fitted window, high end", "V"),
    ("gain", "window_v", "Width of the fitted window", "V"),
    ("gain", "gain_max_db", "Gain at vc = 1.4 V", "dB"),
    ("gain", "gain_min_db", "Gain at vc = 0.3 V", "dB"),
    ("response", "bw_mhz", "Bandwidth at maximum gain", "MHz"),
    ("response", "hp_khz", "High-pass corner at maximum gain", "kHz"),
    ("noise", "en_nv", "Input noise at 1 MHz, maximum gain", "nV/rtHz"),
    ("hd3", "hd3_dbc", "HD3 at 200 mVpp, 2 MHz, 20 dB gain", "dBc"),
    ("hd3", "vc_20db", "vc for 20 dB gain", "V"),
    ("hd3", "vout40_mvpp", "Output level for -40 dBc HD3 at maximum gain", "mVpp"),
    ("idd", "idd_max_ma", "Supply current, highest over vc 0 to vdd", "mA"),
    ("tgc", "ramp_span_db", "Time-gain ramp envelope span", "dB"),
    ("tgc", "ramp_linear_db", "Time-gain ramp, worst distance from a line", "dB"),
    ("tgc", "recovery_us", "Reset recovery, envelope and baseline", "us"),
    ("tgc", "envelope_recovery_us", "Reset recovery, envelope within 1 dB", "us"),
    ("tgc", "baseline_1us_mv", "Baseline shift 1 us after the reset", "mV"),
    ("tgc", "reset_tone_mv", "Tone after the reset, peak", "mV"),
    ("overload", "recovery_us", "Overload recovery, envelope and baseline", "us"),
    ("overload", "envelope_recovery_us", "Overload recovery, envelope within 1 dB", "us"),
    ("overload", "baseline_1us_mv", "Baseline shift 1 us after the burst", "mV"),
    ("overload", "tone_mv", "Tone after the burst, peak", "mV"),
    ("psrr", "psrr_dm_in_max_db", "PSRR differential, input-referred, maximum gain, nominal", "dB"),
    ("psrr", "psrr_dm_in_mid_db", "PSRR differential, input-referred, vc = 0.85 V, nominal", "dB"),
    ("psrr", "psrr_cm_out_max_db", "PSRR common mode, output-referred, maximum gain", "dB"),
    ("psrr", "psrr_cm_out_mid_db", "PSRR common mode, output-referred, vc = 0.85 V", "dB"),
    ("psrr", "psrr_cm_in_max_db", "PSRR common mode, input-referred, maximum gain", "dB"),
    ("psrr", "psrr_cm_in_mid_db", "PSRR common mode, input-referred, vc = 0.85 V", "dB"),
]
CURVE_ROWS = [
    ("input_loss_db", 0, "Input coupling loss at vc = 0.3 V"),
    ("input_loss_db", -1, "Input coupling loss at vc = 1.4 V"),
]
MISMATCH_ROWS = [
    ("psrr_dm_in_max_db", "PSRR differential, input-referred, maximum gain, worst sample", "dB"),
    ("psrr_dm_out_max_db", "PSRR differential, output-referred, maximum gain, worst sample", "dB"),
    ("psrr_dm_in_mid_db", "PSRR differential, input-referred, vc = 0.85 V, worst sample", "dB"),
    ("psrr_dm_out_mid_db", "PSRR differential, output-referred, vc = 0.85 V, worst sample", "dB"),
]


def run_folder(bench, corner, mismatch=False):
    if mismatch:
        return Path(f"build/signoff/vga.sim.{bench}.mismatch/spec/{bench}")
    return Path(f"build/signoff/vga.sim.{bench}/spec/{bench}/{corner}")


def simulate(bench, samples=0):
    """One signoff sim call for the five corners; a mismatch run goes to a folder of its own."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS)]
    command += ["--samples", str(samples), "-j", str(JOBS)]
    if samples:
        command += ["--out", f"build/signoff/vga.sim.{bench}.mismatch"]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim {bench} exited with {result.returncode}")


def caption(axes_figure, text=SOURCE):
    axes_figure.text(0.01, 0.01, text, fontsize=6.5, color="#555555", ha="left", va="bottom")


def save(plot, name):
    path = OUTPUT / name
    plot.savefig(path, dpi=100)
    plt.close(plot)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# PLOTS


def gain_plots():
    line_plot, line_axes = plt.subplots(figsize=(6.4, 4.0))
    error_plot, error_axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        vc, gain_db = read_table(run_folder("gain", corner) / "gain.txt", ["vc", "gain_db"])
        fit = linear_span(vc, gain_db)
        window = (vc >= fit.vc_low - 1e-9) & (vc <= fit.vc_high + 1e-9)
        slope, intercept = np.polyfit(vc[window], gain_db[window], 1)
        colour = COLOURS[corner]
        line_axes.plot(vc, gain_db, color=colour, label=LABELS[corner])
        line_axes.plot(vc[window], slope * vc[window] + intercept, color=colour, linestyle="--", linewidth=0.9)
        error_axes.plot(vc[window], gain_db[window] - (slope * vc[window] + intercept), color=colour, label=LABELS[corner])

    line_axes.set(xlabel="vc (V)", ylabel="gain at 2 MHz (dB)", title="Gain against vc, fitted lines dashed")
    line_axes.grid(alpha=0.3)
    line_axes.legend(fontsize=8)
    line_plot.tight_layout(rect=(0, 0.03, 1, 1))
    caption(line_plot)
    save(line_plot, "datasheet_gain.png")

    for limit in (-1.5, 1.5):
        error_axes.axhline(limit, color="#888888", linewidth=0.8, linestyle=":")
    error_axes.set(xlabel="vc (V)", ylabel="gain less line (dB)", title="Gain error from the fitted line, inside each window")
    error_axes.grid(alpha=0.3)
    error_axes.legend(fontsize=7, ncol=2)
    error_plot.tight_layout(rect=(0, 0.04, 1, 1))
    caption(error_plot)
    save(error_plot, "datasheet_gain_error.png")


def noise_plot():
    plot, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, density = read_table(run_folder("noise", corner) / "noise.txt", ["frequency", "inoise_spectrum"])
        axes.semilogx(frequency, 1e9 * density, color=COLOURS[corner], label=LABELS[corner])
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)", title="Input noise at maximum gain (.noise)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    caption(plot)
    save(plot, "datasheet_noise.png")


def hd3_plot():
    plot, (hd3_axes, level_axes) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for corner in CORNERS:
        points = curve(run_folder("hd3_curve", corner))
        gain = [point.gain_db for point in points]
        colour = COLOURS[corner]
        hd3_axes.plot(gain, [point.hd3_dbc for point in points], "o-", color=colour, markersize=3, label=LABELS[corner])
        level_axes.plot(gain, [point.vout40_mvpp for point in points], "-", color=colour)
        for point in points:
            marker = {0: "o", 1: "^", -1: "v"}[point.vout40_bound]
            level_axes.plot(point.gain_db, point.vout40_mvpp, marker, color=colour, markersize=4)
    hd3_axes.axhline(-40, color="#888888", linewidth=0.8, linestyle=":")
    hd3_axes.set(xlabel="gain (dB)", ylabel="HD3 (dBc)", title="HD3 at 200 mVpp out, 2 MHz")
    level_axes.set(xlabel="gain (dB)", ylabel="output (mVpp)", title="Output level for -40 dBc HD3")
    level_axes.set_yscale("log")
    for axes in (hd3_axes, level_axes):
        axes.grid(alpha=0.3, which="both")
    hd3_axes.legend(fontsize=6.5)
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    caption(plot, SOURCE + "; triangles are bounds (no crossing within 25 to 400 mVpp)")
    save(plot, "datasheet_hd3.png")


def ramp_plot():
    """Model ramp beside the transistor ramp; returns False when the model's record is missing."""
    time, vout, vc = read_table(run_folder("tgc", "tt") / "ramp.txt", ["time", "vout", "vc"])
    have_model = MODEL_RAMP.is_file()
    plot, axes = plt.subplots(1, 2, figsize=(9.0, 3.4), gridspec_kw={"width_ratios": [2.2, 1]})
    records = [(axes[1], time, vout, vc, "Transistors, tt (tgc bench)")]
    if have_model:
        model_time, model_vout, model_vc = read_table(MODEL_RAMP, ["time", "vout", "vc"])
        records.insert(0, (axes[0], model_time, model_vout, model_vc, "Model, tt (make model-ramp)"))
    else:
        axes[0].text(0.5, 0.5, f"{MODEL_RAMP} is missing", ha="center", va="center", transform=axes[0].transAxes)
    for place, t, v, c, title in records:
        place.plot(1e6 * t, 1e3 * v, color="#1f3b73", linewidth=0.4)
        place.set(xlabel="time (us)", ylabel="vout (mV)", title=title)
        control = place.twinx()
        control.plot(1e6 * t, c, color="#c0392b", linewidth=1.0)
        control.set_ylabel("vc (V)", color="#c0392b")
        place.grid(alpha=0.3)
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    caption(plot, "Made by doc/datasheet_plots.py from build/model/ramp.txt and the tgc bench's ramp record")
    save(plot, "datasheet_ramp.png")
    return have_model


# TABLE


def corner_figures():
    """Figures of every bench at every corner, by bench and corner."""
    return {bench: {corner: read_figures(run_folder(bench, corner)) for corner in CORNERS} for bench in BENCHES}


def mismatch_worst():
    """Least value over the samples of each mismatch figure, by figure and corner."""
    folder = run_folder(MISMATCH_BENCH, None, mismatch=True)
    worst = {}
    for corner in CORNERS:
        samples = sorted(folder.glob(f"{corner}_sample_*"))
        if len(samples) != MISMATCH_SAMPLES:
            raise DataError(f"{folder}: {len(samples)} samples at {corner}, expected {MISMATCH_SAMPLES}")
        runs = [read_figures(sample) for sample in samples]
        for name, _, _ in MISMATCH_ROWS:
            worst.setdefault(name, {})[corner] = min(figure(run, name, corner) for run in runs)
    return worst


def table(figures, worst, points):
    lines = [
        "| Bench | Figure | Printed as | Min | Typ (tt) | Max | Unit | Min at | Max at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]

    def row(bench, name, about, unit, values):
        result = spread(values)
        lines.append(
            f"| {bench} | {about} | {name} | {result.low:.4g} | {result.typical:.4g} | {result.high:.4g} "
            f"| {unit} | {result.low_corner} | {result.high_corner} |"
        )

    for bench, name, about, unit in ROWS:
        values = {corner: figure(figures[bench][corner], name, f"{bench} {corner}") for corner in CORNERS}
        row(bench, name, about, unit, values)
    for name, about, unit in MISMATCH_ROWS:
        row(f"{MISMATCH_BENCH} ({MISMATCH_SAMPLES} samples)", name, about, unit, worst[name])
    for name, index, about in CURVE_ROWS:
        values = {corner: getattr(points[corner][index], name) for corner in CORNERS}
        row("hd3_curve", name, about, "dB", values)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="datasheet_plots")
    parser.add_argument("--reuse", action="store_true", help="read the run folders as they are, without simulating")
    arguments = parser.parse_args()
    plt.switch_backend("Agg")

    if not arguments.reuse:
        for bench in BENCHES:
            simulate(bench)
        simulate(MISMATCH_BENCH, MISMATCH_SAMPLES)

    OUTPUT.mkdir(exist_ok=True)
    gain_plots()
    noise_plot()
    hd3_plot()
    have_model = ramp_plot()

    points = {corner: curve(run_folder("hd3_curve", corner)) for corner in CORNERS}
    text = table(corner_figures(), mismatch_worst(), points)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text + "\n")
    print(text)

    if not have_model:
        sys.exit(f"{MODEL_RAMP} is missing: make model-ramp writes it, so the ramp plot holds the transistor ramp alone")


if __name__ == "__main__":
    main()
