import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from vgameas.data import DataError, read_table
from vgameas.datasheet import figure, read_figures, spread
from vgameas.gain_temp import DRIFT_RANGE_V, read_sweeps
from vgameas.hd3_curve import curve
from vgameas.linefit import linear_span

CONFIG = "signoff/vga.toml"
CORNERS = ["tt", "ss_1v62_0c", "ss_1v62_70c", "ff_1v98_0c", "ff_1v98_70c"]
BENCHES = [
    "gain", "response", "noise", "hd3", "hd3_curve", "idd", "tgc", "psrr", "overload",
    "law", "law_temp", "drift", "gain_temp", "ref_cell", "ref_startup", "ref_loop",
]
# The gain_temp deck sets 0 and 70 C itself, so it runs at the two processes and supplies of the plot.
BENCH_CORNERS = {"gain_temp": ["tt", "ss_1v62_0c"]}
MISMATCH_BENCH = "psrr"
MISMATCH_SAMPLES = 30
JOBS_VARIABLE = "DATASHEET_JOBS"  # simulations at once, every core unless set
MODEL_RAMP = Path("build/model/ramp.txt")
OUTPUT = Path("doc")
TABLE = Path("build/datasheet/figures.md")
STAMP = Path("build/datasheet/commit.txt")  # commit of the last complete simulation run
SOURCE = "Made by doc/datasheet_plots.py from signoff sim runs on {commit}, vga_ctrl and vga_stage extracted"
RUN = {}  # commit of the run, set once the tree is checked
SOURCE_FILES = ["circuits", "benches", "layout", "signoff", "vgameas", "doc/datasheet_plots.py"]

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
    ("ref_cell", "iu_ua", "Law current I_u", "uA"),
    ("ref_cell", "iref_ua", "Reference current I_ref", "uA"),
    ("ref_cell", "iu_ratio_pct", "Change of I_u from 0 to 70 C", "%"),
    ("ref_cell", "iref_r_drift_pct", "Change of I_ref times R from 0 to 70 C", "%"),
    ("ref_cell", "idd_ua", "Reference supply current, outputs included", "uA"),
    ("ref_startup", "iu_fast_settle_us", "I_u within 5 % after vdd reaches 1.62 V, 1 us ramp", "us"),
    ("ref_startup", "iu_slow_settle_us", "I_u within 5 % after vdd reaches 1.62 V, 100 us ramp", "us"),
    ("ref_startup", "iu_fast_err_pct", "I_u error 20 us after vdd reaches 1.62 V, 1 us ramp", "%"),
    ("ref_startup", "iu_slow_err_pct", "I_u error 20 us after vdd reaches 1.62 V, 100 us ramp", "%"),
    ("ref_startup", "idd_fast_max_ua", "Reference supply current, highest during the 1 us ramp", "uA"),
    ("ref_startup", "idd_slow_max_ua", "Reference supply current, highest during the 100 us ramp", "uA"),
    ("ref_loop", "ptat_pm_deg", "Phase margin, PTAT core amplifier", "deg"),
    ("ref_loop", "ctat_pm_deg", "Phase margin, CTAT branch amplifier", "deg"),
    ("ref_loop", "ptat_ugf_mhz", "Unity-gain frequency, PTAT core amplifier", "MHz"),
    ("ref_loop", "ctat_ugf_mhz", "Unity-gain frequency, CTAT branch amplifier", "MHz"),
]
# Figures by corner, with the spread over the five corners where a bench runs at all of them
CORNER_ROWS = [
    ("law", "law_u_mv", "Fitted u at the corner", "mV"),
    ("law_temp", "law_u_0c_mv", "Fitted u at 0 C", "mV"),
    ("law_temp", "law_u_70c_mv", "Fitted u at 70 C", "mV"),
    ("law_temp", "law_u_drift_pct", "Change of u from 0 to 70 C", "%"),
    ("law", "law_vc0_v", "Fitted centre Vc0 at the corner", "V"),
    ("law_temp", "law_vc0_0c_v", "Fitted centre Vc0 at 0 C", "V"),
    ("law_temp", "law_vc0_70c_v", "Fitted centre Vc0 at 70 C", "V"),
    ("law_temp", "law_vc0_drift_mv", "Change of Vc0 from 0 to 70 C", "mV"),
    ("gain", "slope_db_per_v", "Slope of the fitted line", "dB/V"),
    ("gain", "gain_0v6_db", "Gain at vc = 0.6 V", "dB"),
    ("gain", "gain_0v8_db", "Gain at vc = 0.8 V", "dB"),
    ("gain", "gain_1v0_db", "Gain at vc = 1.0 V", "dB"),
    ("drift", "drift_db", "Gain drift 0 to 70 C at vc = 0.6, 0.75, 0.9 and 1.05 V", "dB"),
    ("gain_temp", "gain_0v6_0c_db", "Gain at vc = 0.6 V, 0 C", "dB"),
    ("gain_temp", "gain_0v6_70c_db", "Gain at vc = 0.6 V, 70 C", "dB"),
    ("gain_temp", "gain_0v8_0c_db", "Gain at vc = 0.8 V, 0 C", "dB"),
    ("gain_temp", "gain_0v8_70c_db", "Gain at vc = 0.8 V, 70 C", "dB"),
    ("gain_temp", "gain_1v0_0c_db", "Gain at vc = 1.0 V, 0 C", "dB"),
    ("gain_temp", "gain_1v0_70c_db", "Gain at vc = 1.0 V, 70 C", "dB"),
    ("gain_temp", "slope_0c_db_per_v", "Slope of the fitted line, 0 C", "dB/V"),
    ("gain_temp", "slope_70c_db_per_v", "Slope of the fitted line, 70 C", "dB/V"),
    ("gain_temp", "drift_db", "Largest gain change 0 to 70 C, vc 0.6 to 1.05 V", "dB"),
    ("gain_temp", "drift_vc", "vc of the largest change", "V"),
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


def bench_corners(bench):
    return BENCH_CORNERS.get(bench, CORNERS)


def jobs():
    text = os.environ.get(JOBS_VARIABLE)
    if text is None:
        return os.cpu_count() or 2
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"{JOBS_VARIABLE} must be a whole number of at least 1, not {text!r}")
    return int(text)


def source_commit():
    """Short hash of HEAD; the run fails if a file that makes a figure differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCE_FILES], capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        raise SystemExit(f"uncommitted changes in {', '.join(SOURCE_FILES)}; commit them so the figures name their run")
    return f"commit {head.stdout.strip()}"


def simulate(bench, samples=0):
    """One signoff sim call for the bench's corners; a mismatch run goes to a folder of its own."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(bench_corners(bench))]
    command += ["--samples", str(samples), "-j", str(jobs())]
    if samples:
        command += ["--out", f"build/signoff/vga.sim.{bench}.mismatch"]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim {bench} exited with {result.returncode}")


def caption(axes_figure, text=None):
    text = text or SOURCE.format(commit=RUN["commit"])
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
    caption(plot, SOURCE.format(commit=RUN["commit"]) + "; triangles are bounds (no crossing within 25 to 400 mVpp)")
    save(plot, "datasheet_hd3.png")


def drift_plot():
    plot, (gain_axes, change_axes) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    for corner in bench_corners("gain_temp"):
        vc, cold_db, hot_db = read_sweeps(run_folder("gain_temp", corner) / "gain_temp.txt")
        colour = COLOURS[corner]
        process = LABELS[corner].rsplit(" ", 2)[0]
        gain_axes.plot(vc, cold_db, color=colour, label=f"{process}, 0 C")
        gain_axes.plot(vc, hot_db, color=colour, linestyle="--", label=f"{process}, 70 C")
        change_axes.plot(vc, hot_db - cold_db, color=colour, marker="o", markersize=3, label=process)
    low, high = DRIFT_RANGE_V
    change_axes.axvspan(low, high, color="#dddddd", alpha=0.5, linewidth=0)
    gain_axes.set(xlabel="vc (V)", ylabel="gain at 2 MHz (dB)", title="Gain at 0 C (solid) and 70 C (dashed)")
    change_axes.set(xlabel="vc (V)", ylabel="gain at 70 C less 0 C (dB)", title="Change from 0 to 70 C, judged in the band")
    for axes in (gain_axes, change_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    caption(plot)
    save(plot, "datasheet_drift.png")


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
    """Figures of every bench at each of its corners, by bench and corner."""
    return {bench: {corner: read_figures(run_folder(bench, corner)) for corner in bench_corners(bench)} for bench in BENCHES}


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


def corner_table(figures):
    lines = [
        "| Bench | Figure | Printed as | " + " | ".join(CORNERS) + " | Spread | Unit |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for bench, name, about, unit in CORNER_ROWS:
        values = {corner: figure(figures[bench][corner], name, f"{bench} {corner}") for corner in bench_corners(bench)}
        cells = [f"{values[corner]:.4g}" if corner in values else "" for corner in CORNERS]
        result = spread(values)
        width = f"{result.high - result.low:.3g}" if len(values) == len(CORNERS) else ""
        lines.append(f"| {bench} | {about} | {name} | " + " | ".join(cells) + f" | {width} | {unit} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="datasheet_plots")
    parser.add_argument("--reuse", action="store_true", help="read the run folders as they are, without simulating")
    arguments = parser.parse_args()
    plt.switch_backend("Agg")

    if arguments.reuse:
        if not STAMP.is_file():
            raise SystemExit(f"{STAMP} is missing, so the run folders name no commit; run without --reuse")
        RUN["commit"] = STAMP.read_text().strip()
    else:
        RUN["commit"] = source_commit()
        STAMP.unlink(missing_ok=True)
        for bench in BENCHES:
            simulate(bench)
        simulate(MISMATCH_BENCH, MISMATCH_SAMPLES)
        STAMP.parent.mkdir(parents=True, exist_ok=True)
        STAMP.write_text(RUN["commit"] + "\n")

    OUTPUT.mkdir(exist_ok=True)
    gain_plots()
    noise_plot()
    hd3_plot()
    drift_plot()
    have_model = ramp_plot()

    points = {corner: curve(run_folder("hd3_curve", corner)) for corner in CORNERS}
    figures = corner_figures()
    text = "\n\n".join([SOURCE.format(commit=RUN["commit"]), table(figures, mismatch_worst(), points), corner_table(figures)])
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text + "\n")
    print(text)

    if not have_model:
        sys.exit(f"{MODEL_RAMP} is missing: make model-ramp writes it, so the ramp plot holds the transistor ramp alone")


if __name__ == "__main__":
    main()
