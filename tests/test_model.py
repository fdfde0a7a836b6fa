import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from vgameas.model_bench import BenchError, tagged, value

UT = 1.380649e-23 * 300.15 / 1.602176634e-19

# A card with no capacitance but the couplings, which pass 1 MHz unchanged
FLAT = {
    "a": 0.36, "vc0": 0.8, "u": 0.17, "n_c": 1.2, "is_c": 0.4e-6, "theta_c": 0.04, "i0c": 1e-6,
    "ia_lim": 16e-6, "ib_lim": 16e-6,
    "np1": 1.6, "isp1": 1e-3, "nl1": 1.2, "isl1": 0.5e-6, "share1": 1 / 12, "lp1": 0.16, "ll1": 0.0,
    "cn1": 0, "cgs1": 0, "cgd1": 0,
    "np2": 1.6, "isp2": 2.5e-4, "nl2": 1.4, "isl2": 1.5e-6, "share2": 7 / 32, "lp2": 0.25, "ll2": 0.1,
    "cn2": 0, "cgs2": 0, "cgd2": 0,
    "cc0": 10e-12, "cb0": 0, "rc0": 1e9, "cc1": 10e-12, "cb1": 0, "rc1": 1e9, "cc2": 10e-12, "cb2": 0,
    "rc2": 1e9, "ab": 0.84, "fb": 1e12, "cib": 0, "vocm": 0.55, "en": 8e-9, "fc": 4e5,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "vga.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "vga.va"), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def simulate(osdi, card, lines):
    """Run the model between an ideal differential source and 2 pF loads; returns the log."""
    folder = osdi.parent
    model = ".model vga_model vga " + " ".join(f"{name}={number:.10g}" for name, number in card.items())
    deck = "\n".join([
        "* model test",
        "vs sp 0 dc 0.9 ac 0.5",
        "vn sn 0 dc 0.9 ac -0.5",
        "vctl vc 0 0.8",
        "nvga sp sn outp outn vc vga_model",
        "cp outp 0 2p",
        "cn outn 0 2p",
        model,
        ".control",
        f"pre_osdi {osdi}",
        *lines,
        ".endc",
        ".end",
    ])
    (folder / "test.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout
    return done.stdout


def gm(current, n, specific):
    ratio = np.sqrt(current / specific)
    return current / (n * UT) * (1 - np.exp(-ratio)) / ratio


def law_currents(card, vc):
    unit = 2 * card["n_c"] * UT
    x = card["a"] * (vc - card["vc0"])
    branches = []
    for sign in (1, -1):
        charge = np.log1p(np.exp((card["u"] + sign * x) / unit))
        branches.append(card["i0c"] + card["is_c"] * charge**2 / (1 + card["theta_c"] * charge))
    return branches


def stage_gain(card, vc, stage):
    ia, ib = law_currents(card, vc)
    pair, load = 4 * ia, 8 * card["share" + stage] * ib
    conductance = gm(load, card["nl" + stage], card["isl" + stage]) + card["lp" + stage] * pair + card["ll" + stage] * load
    return gm(pair, card["np" + stage], card["isp" + stage]) / conductance


def expected_gain_db(card, vc):
    """Gain of the equations, at a frequency where no capacitance acts."""
    return 20 * np.log10(card["ab"] * stage_gain(card, vc, "1") * stage_gain(card, vc, "2"))


def gain_lines(points):
    lines = []
    for index, vc in enumerate(points):
        lines += [
            f"alter vctl dc = {vc}",
            "ac lin 1 1e6 1e6",
            "let g = db(v(outp) - v(outn))",
            f'echo "gain {index} $&g"',
        ]
    return lines


def test_gain_follows_the_equations(osdi):
    points = [0.5, 0.8, 1.1]
    log = simulate(osdi, FLAT, gain_lines(points))
    gains = tagged(log, "gain", len(points), 1)[:, 0]
    for vc, gain in zip(points, gains):
        assert gain == pytest.approx(expected_gain_db(FLAT, vc), abs=0.01)
    assert gains[2] - gains[0] > 30


def test_doubled_load_share_costs_its_gain(osdi):
    card = dict(FLAT, share1=2 / 12)
    gain = tagged(simulate(osdi, card, gain_lines([0.8])), "gain", 1, 1)[0, 0]
    assert gain == pytest.approx(expected_gain_db(card, 0.8), abs=0.01)
    assert gain < expected_gain_db(FLAT, 0.8) - 3


def test_miller_divider_follows_the_stage_gain(osdi):
    card = dict(FLAT, cc0=1e-12, cgs1=0.5e-12, cgd1=20e-15)
    points = [0.5, 1.1]
    gains = tagged(simulate(osdi, card, gain_lines(points)), "gain", 2, 1)[:, 0]
    for vc, gain in zip(points, gains):
        divider = 1e-12 / (1e-12 + 0.5e-12 + 20e-15 * (1 + stage_gain(FLAT, vc, "1")))
        assert gain == pytest.approx(expected_gain_db(FLAT, vc) + 20 * np.log10(divider), abs=0.05)


def test_input_noise_is_white_with_its_corner(osdi):
    lines = ["noise v(outp, outn) vs dec 1 1e5 1e6", "setplot noise1", "let en = inoise_spectrum[1]", 'echo "noise 0 $&en"']
    density = tagged(simulate(osdi, FLAT, lines), "noise", 1, 1)[0, 0]
    assert density == pytest.approx(8e-9 * np.sqrt(1.4), rel=1e-3)


def test_tagged_rows_and_values():
    log = "gain 1 2.5\ngain 0 -1.25e+01\nx = 3\nwindow = 0.65\n"
    np.testing.assert_array_equal(tagged(log, "gain", 2, 1)[:, 0], [-12.5, 2.5])
    assert value(log, "window") == 0.65


@pytest.mark.parametrize("log", ["gain 0 1.0\n", "gain 0 1.0\ngain 1 nan\n", "gain 0 1.0\ngain 1 2.0 3.0\n"])
def test_tagged_rows_missing_or_garbled_fail(log):
    with pytest.raises(BenchError):
        tagged(log, "gain", 2, 1)


def test_missing_value_fails():
    with pytest.raises(BenchError):
        value("other = 1\n", "window")
