import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vgameas import stagefit
from vgameas.data import DataError, print_figure, read_table
from vgameas.law import print_law
from vgameas.lawfit import FitError, fit_law
from vgameas.spice import SimulationError as BenchError
from vgameas.spice import ngspice

ROOT = Path.cwd()
FREQUENCY = 2e6
VC_POINTS = np.round(0.3 + 0.025 * np.arange(45), 4)  # 25 mV steps over the control range
MAX_GAIN_VC = 1.4
GRID_VC = np.linspace(0.3, MAX_GAIN_VC, 6)   # law points that set a stage's grid of currents
IB_FACTORS = (0.7, 1.0, 1.4)                # Ib/8 about its law value at each of those points
SHARES = {"vga_stage": 1 / 12, "vga_stage2": 7 / 32}  # load current as a fraction of Ib, as the netlists set them
SOURCE_RESISTANCE = 200                    # the fixture's LNA, differential
NOISE_BAND = (5e5, 5e6)
BUFFER_FREQUENCIES = (2e6, 5e6, 10e6, 20e6, 50e6)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# SIMULATION

def tagged(log, tag, count, width):
    """Rows of numbers echoed as 'tag index values...', one for each index below count."""
    rows = {}
    for match in re.finditer(rf"(?m)^{tag} (\d+) (.*)$", log):
        fields = match[2].split()
        if len(fields) != width or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"garbled {tag} line: {match[0]}")
        rows[int(match[1])] = [float(field) for field in fields]
    if sorted(rows) != list(range(count)):
        raise BenchError(f"{len(rows)} {tag} lines for {count} points")
    return np.array([rows[index] for index in range(count)])


def value(log, name):
    match = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", log)
    if not match:
        raise BenchError(f"no value {name} in the log")
    return float(match[1])


def echo_complex(tag, index, expressions):
    """Control lines that echo the real and imaginary parts of each expression."""
    lines, names = [], []
    for number, expression in enumerate(expressions):
        lines += [f"let re{number} = real({expression})", f"let im{number} = imag({expression})"]
        names += [f"$&re{number}", f"$&im{number}"]
    lines.append(f'echo "{tag} {index} {" ".join(names)}"')
    return lines


def complex_columns(rows):
    return rows[:, 0::2] + 1j * rows[:, 1::2]


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None

    def deck(self, title, body):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n"


def control(lines):
    return ".control\nset num_threads=1\nset numdgt=10\n" + "\n".join(lines) + "\n.endc"


# BLOCK TEXT

PMOS_FEED = "sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58"

LNA = """* LNA, 200 ohm differential
vs sp sn dc 0 ac 1
rcp sp lnacm 1meg
rcn sn lnacm 1meg
vlnacm lnacm 0 0.9
rsp sp inp 100
rsn sn inn 100"""

STAGE_SOURCE = """* STAGE-1 OUTPUT, about 1/gm of its load
vs sp sn dc 0 ac 1
rcp sp scm 1meg
rcn sn scm 1meg
vscm scm 0 0.5
rsp sp inp 20k
rsn sn inn 20k"""

BUFFER_LOAD = """* BUFFER, ITS BIAS AND THE ADC LOAD
xbias vdd 0 i0_ctrl i0_buf i0_test vga_bias
xi0_ctrl i0_ctrl i0_ctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8   ; control stage I0 input
vi0_test i0_test 0 0.4
xbuf vdd 0 g3p g3n outp outn i0_buf vb vga_buffer
cadcp outp 0 2p
cadcn outn 0 2p"""


def feeds(copies):
    """Kit PMOS mirrors that copy the bench's reference currents into stage inputs."""
    lines = ["* CURRENT FEEDS"]
    for branch in ("a", "b"):
        lines += [f"iref{branch} ref{branch} 0 1u", f"xref{branch} ref{branch} ref{branch} vdd vdd {PMOS_FEED}"]
        for copy in range(1, copies + 1):
            lines += [
                f"xcopy{branch}{copy} feed{branch}{copy} ref{branch} vdd vdd {PMOS_FEED}",
                f"vfeed{branch}{copy} feed{branch}{copy} i{branch}{copy} 0",
            ]
    return "\n".join(lines)


def stage_circuit(cell):
    """A gain stage between its driver and its next stage, with ammeters at its gate and output."""
    if cell == "vga_stage":
        driver = LNA + "\nxcin inp inn cgp cgn vicm 0 vga_couple_in"
        load = (
            "* NEXT STAGE\nxc12 lp ln g2p g2n vicm2 0 vga_couple\n"
            "xs2 vdd 0 g2p g2n o2p o2n ia2 ib2 vicm2 cm2 vga_stage2\n"
            "xc2b o2p o2n g3p g3n vb 0 vga_couple"
        )
        copies = 2
    else:
        driver = STAGE_SOURCE + "\nxcin inp inn cgp cgn vicm 0 vga_couple"
        load = "* NEXT STAGE\nxc2b lp ln g3p g3n vb 0 vga_couple"
        copies = 1
    return "\n".join([
        "vsup vdd 0 {vdd}",
        feeds(copies),
        driver,
        "vgp cgp gp 0\nvgn cgn gn 0\nvop op lp 0\nvon on ln 0",
        f"xdut vdd 0 gp gn op on ia1 ib1 vicm cm {cell}",
        "iinj on op dc 0 ac 0",
        load,
        BUFFER_LOAD,
    ])


# BLOCKS ALONE

def law(corner):
    """I0 and the law fitted to the vga_ctrl copies, from the law bench's own deck."""
    lines = []
    for line in (ROOT / "benches" / "law.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            lines += (ROOT / "benches" / words[1]).read_text().splitlines()
        elif line.strip().lower() != ".end":
            lines.append(line)
    body = "\n".join(lines)
    log = ngspice(corner.folder, "law", corner.deck("control law", body))
    vc, ia, ib = read_table(corner.folder / "law.txt", ["vc", "ia", "ib"])
    return value(log, "i0_ua"), fit_law(vc, ia, ib, corner.temp), (vc, ia, ib)


def coupling(corner, cell):
    """Series C, bottom plate and bias resistor of one side of a coupling cell."""
    body = "\n".join([
        "vdrive inp 0 dc 0.9 ac 1",
        "vrest inn 0 dc 0.9",
        f"xdut inp inn outp outn vb 0 {cell}",
        "vhold outp hold 0",
        "vheld hold 0 dc 0.5 ac 0",
        "vheldn outn 0 dc 0.5",
        "vbias vb 0 0.5",
        control([
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            *echo_complex("drive", 0, ["-i(vdrive)", "i(vhold)"]),
            "alter vdrive acmag = 0",
            "alter vheld acmag = 1",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            *echo_complex("hold", 0, ["-i(vhold)"]),
        ]),
    ])
    log = ngspice(corner.folder, cell, corner.deck(f"{cell} alone", body))
    drive = complex_columns(tagged(log, "drive", 1, 4))[0]
    hold = complex_columns(tagged(log, "hold", 1, 2))[0]
    return stagefit.coupling(FREQUENCY, drive, hold[0])


def current_grid(law_data):
    """Ia/8 and Ib/8 copies along the law, with Ib/8 moved each way at every point.

    The grid follows the law because Ia and Ib never both run high or both low
    in the amplifier, and a stage whose common-mode loop runs out of trim
    there would bend the fits where they are never used.
    """
    vc, ia, ib = law_data
    return [
        (float(np.interp(point, vc, ia)), float(np.interp(point, vc, ib)) * factor)
        for point in GRID_VC
        for factor in IB_FACTORS
    ]


def stage(corner, cell, grid):
    """Two-port of a stage at each grid point, and the fits of the model's stage constants."""
    lines = []
    for index, (ia, ib) in enumerate(grid):
        lines += [
            f"alter irefa dc = {ia:.6e}",
            f"alter irefb dc = {ib:.6e}",
            "alter vs acmag = 1",
            "alter iinj acmag = 0",
            "op",
            "let ia = i(vfeeda1)",
            "let ib = i(vfeedb1)",
            f'echo "dc {index} $&ia $&ib"',
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            *echo_complex("drive", index, ["v(gp)", "v(op)", "i(vgp)", "-i(vop)"]),
            "alter vs acmag = 0",
            "alter iinj acmag = 1",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            *echo_complex("inject", index, ["v(gp)", "v(op)", "i(vgp)", "1 - i(vop)"]),
            "destroy all",
        ]
    log = ngspice(corner.folder, cell, corner.deck(f"{cell} two-port", stage_circuit(cell) + "\n" + control(lines)))
    currents = tagged(log, "dc", len(grid), 2)
    drive = complex_columns(tagged(log, "drive", len(grid), 8))
    inject = complex_columns(tagged(log, "inject", len(grid), 8))
    if np.any(currents <= 0):
        raise BenchError(f"{cell}: a feed current is not positive")

    omega = 2 * np.pi * FREQUENCY
    admittances = np.array([stagefit.two_port(d, j) for d, j in zip(drive, inject)])
    pair_current = 4 * currents[:, 0]
    load_current = 8 * SHARES[cell] * currents[:, 1]
    gain = (drive[:, 1] / drive[:, 0]).real
    input_capacitance = (drive[:, 2] / drive[:, 0]).imag / omega

    pair = stagefit.fit_pair(pair_current, -admittances[:, 1, 0].real, corner.temp)
    output = stagefit.fit_output(pair_current, load_current, admittances[:, 1, 1].real, corner.temp)
    cgs, cgd, miller_worst = stagefit.miller(gain, input_capacitance)
    node = float(np.mean(admittances[:, 1, 1].imag / omega - cgd))
    return {
        "pair": pair,
        "output": output,
        "cgs": cgs,
        "cgd": cgd,
        "miller_worst": miller_worst,
        "node": node,
        "gain_max": float(np.max(np.abs(drive[:, 1] / drive[:, 0]))),
    }


def buffer(corner):
    """Gain and pole of vga_buffer into the ADC load, its input capacitance and output level."""
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        STAGE_SOURCE,
        "xcin inp inn cgp cgn vb 0 vga_couple",
        "vgp cgp g3p 0",
        "vgn cgn g3n 0",
        BUFFER_LOAD,
        control([
            "op",
            "let vocm = (v(outp) + v(outn)) / 2",
            'echo "vocm 0 $&vocm"',
            *[
                line
                for index, frequency in enumerate(BUFFER_FREQUENCIES)
                for line in [f"ac lin 1 {frequency} {frequency}"]
                + echo_complex("buffer", index, ["v(outp) / v(g3p)", "i(vgp) / v(g3p)"])
            ],
        ]),
    ])
    log = ngspice(corner.folder, "vga_buffer", corner.deck("vga_buffer alone", body))
    level = tagged(log, "vocm", 1, 1)[0, 0]
    rows = complex_columns(tagged(log, "buffer", len(BUFFER_FREQUENCIES), 4))
    gain, pole = stagefit.single_pole(BUFFER_FREQUENCIES, rows[:, 0])
    capacitance = rows[0, 1].imag / (2 * np.pi * BUFFER_FREQUENCIES[0])
    return {"gain": gain, "pole": pole, "cin": capacitance, "vocm": level}


def input_noise(corner, ia, ib):
    """White density and flicker corner at the input of the input coupling and stage 1.

    Stage 1 runs at the maximum-gain currents, loaded by its next stage. The
    fixture's source resistance is taken out, because the model runs in the
    same fixture.
    """
    body = "\n".join([
        stage_circuit("vga_stage"),
        control([
            f"alter irefa dc = {ia:.6e}",
            f"alter irefb dc = {ib:.6e}",
            "noise v(op, on) vs dec 10 1e4 1e7",
            "setplot noise1",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata noise.txt inoise_spectrum",
        ]),
    ])
    ngspice(corner.folder, "stage_noise", corner.deck("input coupling and stage 1 noise", body))
    frequency, density = read_table(corner.folder / "noise.txt", ["frequency", "inoise_spectrum"])
    band = (frequency >= NOISE_BAND[0] * 0.999) & (frequency <= NOISE_BAND[1] * 1.001)
    source = stagefit.source_noise(SOURCE_RESISTANCE, corner.temp)
    amplifier = density[band] ** 2 - source**2
    if np.any(amplifier <= 0):
        raise BenchError("the stage's input noise is below the source's")
    return stagefit.noise_corner(frequency[band], np.sqrt(amplifier))


# WHOLE AMPLIFIER

def fixture_body():
    text = (ROOT / "benches" / "fixture.sp").read_text()
    text, count = re.subn(r"(?m)^\.include .*vga\.spice\s*$", "", text)
    if count != 1:
        raise BenchError("the fixture no longer includes vga.spice once")
    return text


def sweep_lines():
    """Gain at 2 MHz over VC_POINTS, then the response and noise at maximum gain."""
    lines = []
    for index, vc in enumerate(VC_POINTS):
        lines += [
            f"alter vctl dc = {vc}",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "let gain = db(v(outp) - v(outn))",
            f'echo "gain {index} $&gain"',
            "destroy all",
        ]
    lines += [
        f"alter vctl dc = {MAX_GAIN_VC}",
        "ac dec 40 1e3 1e9",
        "let g = db(v(outp) - v(outn))",
        "meas ac gpeak max g",
        "let edge = gpeak - 3",
        "meas ac fhigh when g=edge fall=last",
        "meas ac flow when g=edge rise=1",
        'echo "response 0 $&fhigh $&flow"',
        "destroy all",
        "noise v(outp, outn) vs dec 10 1e5 1e7",
        "setplot noise1",
        "let en = inoise_spectrum[10]",
        "let at = frequency[10]",
        'echo "noise 0 $&en $&at"',
    ]
    return lines


def read_sweep(log):
    gain = tagged(log, "gain", len(VC_POINTS), 1)[:, 0]
    high, low = tagged(log, "response", 1, 2)[0]
    density, frequency = tagged(log, "noise", 1, 2)[0]
    if abs(frequency - 1e6) > 1:
        raise BenchError(f"the noise point is at {frequency:.4g} Hz, not 1 MHz")
    return gain, high, low, density


def transistors(corner):
    top = (ROOT / "circuits" / "vga.spice").read_text()
    body = top + "\n" + fixture_body() + "\n" + control(sweep_lines())
    return read_sweep(ngspice(corner.folder, "transistors", corner.deck("whole amplifier on transistors", body)))


# MODEL

def model_card(fit, stages, couplings, buffer_figures, noise):
    law = fit.law
    values = {
        "a": law.scale, "vc0": law.vc0, "u": law.u, "n_c": law.n, "is_c": law.specific, "theta_c": law.theta,
        "i0c": law.i0c,
        "ia_lim": fit.ia_limit, "ib_lim": fit.ib_limit,
    }
    for number, cell in ((1, "vga_stage"), (2, "vga_stage2")):
        figures = stages[cell]
        values.update({
            f"np{number}": figures["pair"].n, f"isp{number}": figures["pair"].specific,
            f"nl{number}": figures["output"].n, f"isl{number}": figures["output"].specific,
            f"share{number}": SHARES[cell],
            f"lp{number}": figures["output"].per_pair, f"ll{number}": figures["output"].per_load,
            f"cn{number}": max(figures["node"], 0.0), f"cgs{number}": max(figures["cgs"], 0.0),
            f"cgd{number}": max(figures["cgd"], 0.0),
        })
    for number, cell in enumerate(("vga_couple_in", "vga_couple", "vga_couple")):
        values.update({
            f"cc{number}": couplings[cell].series, f"cb{number}": couplings[cell].bottom,
            f"rc{number}": couplings[cell].resistance,
        })
    values.update({
        "ab": buffer_figures["gain"], "fb": buffer_figures["pole"], "cib": max(buffer_figures["cin"], 0.0),
        "vocm": buffer_figures["vocm"], "en": noise[0], "fc": noise[1],
    })
    return ".model vga_model vga\n" + "\n".join(f"+ {name}={number:.8g}" for name, number in values.items())


def model_fixture(corner):
    text, count = re.subn(r"(?m)^xdut .* vga\s*$", "nvga inp inn outp outn vc vga_model", fixture_body())
    if count != 1:
        raise BenchError("the fixture no longer instantiates vga once as xdut")
    return f".temp {corner.temp}\n.param vdd={corner.vdd}\n" + text


def compile_model(corner):
    target = corner.folder / "vga.osdi"
    done = subprocess.run(
        ["openvaf", str(ROOT / "model" / "vga.va"), "-o", str(target)], capture_output=True, text=True
    )
    (corner.folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError("openvaf could not compile model/vga.va")
    return target


def model(corner, card):
    osdi = compile_model(corner)
    (corner.folder / "vga_model.sp").write_text(card + "\n")
    lines = [f"pre_osdi {osdi}"] + sweep_lines()
    text = "* model of the whole amplifier\n" + model_fixture(corner) + "\n" + card + "\n" + control(lines) + "\n.end\n"
    return read_sweep(ngspice(corner.folder, "model", text))


# FIGURES

def main():
    corner = Corner()

    i0_ua, fit, law_data = law(corner)
    print_figure("i0_ua", i0_ua)
    print_law(fit)

    couplings = {cell: coupling(corner, cell) for cell in ("vga_couple_in", "vga_couple")}
    for cell, figures in couplings.items():
        print_figure(f"{cell}_c_pf", figures.series * 1e12)
        print_figure(f"{cell}_bottom_ff", figures.bottom * 1e15)
        print_figure(f"{cell}_r_mohm", figures.resistance * 1e-6)

    grid = current_grid(law_data)
    stages = {}
    for number, cell in ((1, "vga_stage"), (2, "vga_stage2")):
        figures = stages[cell] = stage(corner, cell, grid)
        print_figure(f"s{number}_pair_n", figures["pair"].n)
        print_figure(f"s{number}_pair_specific_ua", figures["pair"].specific * 1e6)
        print_figure(f"s{number}_pair_fit_pct", figures["pair"].worst * 100)
        print_figure(f"s{number}_load_n", figures["output"].n)
        print_figure(f"s{number}_load_specific_ua", figures["output"].specific * 1e6)
        print_figure(f"s{number}_go_per_pair_ua", figures["output"].per_pair)
        print_figure(f"s{number}_go_per_load_ua", figures["output"].per_load)
        print_figure(f"s{number}_output_fit_pct", figures["output"].worst * 100)
        print_figure(f"s{number}_node_ff", figures["node"] * 1e15)
        print_figure(f"s{number}_cgs_ff", figures["cgs"] * 1e15)
        print_figure(f"s{number}_cgd_ff", figures["cgd"] * 1e15)
        print_figure(f"s{number}_miller_fit_ff", figures["miller_worst"] * 1e15)

    buffer_figures = buffer(corner)
    print_figure("buffer_gain", buffer_figures["gain"])
    print_figure("buffer_pole_mhz", buffer_figures["pole"] * 1e-6)
    print_figure("buffer_cin_ff", buffer_figures["cin"] * 1e15)

    ia_max, ib_max = (np.interp(MAX_GAIN_VC, law_data[0], branch) for branch in law_data[1:])
    noise = input_noise(corner, ia_max, ib_max)
    print_figure("en_white_nv", noise[0] * 1e9)
    print_figure("flicker_corner_khz", noise[1] * 1e-3)

    gain, bw, hp, en = transistors(corner)
    card = model_card(fit, stages, couplings, buffer_figures, noise)
    model_gain, model_bw, model_hp, model_en = model(corner, card)

    agreement = stagefit.gain_error(VC_POINTS, gain, model_gain)
    print_figure("window_low_v", agreement.vc_low)
    print_figure("window_high_v", agreement.vc_high)
    print_figure("linear_span_db", agreement.linear_span_db)
    print_figure("gain_max_db", gain.max())
    print_figure("model_gain_max_db", model_gain.max())
    print_figure("bw_mhz", bw * 1e-6)
    print_figure("model_bw_mhz", model_bw * 1e-6)
    print_figure("hp_khz", hp * 1e-3)
    print_figure("model_hp_khz", model_hp * 1e-3)
    print_figure("en_nv", en * 1e9)
    print_figure("model_en_nv", model_en * 1e9)
    np.savetxt(
        corner.folder / "agreement.txt",
        np.column_stack([VC_POINTS, gain, model_gain]),
        header="vc gain_db model_gain_db",
        comments="",
    )
    print_figure("gain_error_db", agreement.error_db)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, DataError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
