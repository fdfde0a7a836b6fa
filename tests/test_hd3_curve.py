import pytest

from conftest import CASES, parse_figures
from vgameas.data import DataError
from vgameas.hd3_curve import curve


# HD3 rises 40 dB a decade from -52 and -34 dBc at 200 mVpp, so -40 dBc lies at 200 mVpp times
# 10^(12/40) and 10^(-6/40)
def test_curve_known_answer():
    points = curve(CASES / "hd3_curve")
    assert [point.gain_db for point in points] == [10, 50]
    assert [point.vc for point in points] == [0.5, 1.4]
    assert [point.input_loss_db for point in points] == [1, 2]
    assert points[0].hd3_dbc == pytest.approx(-52, abs=0.1)
    assert points[1].hd3_dbc == pytest.approx(-34, abs=0.1)
    assert points[0].vout_mvpp == pytest.approx(200, rel=1e-3)
    assert points[0].vout40_mvpp == pytest.approx(200 * 10 ** (12 / 40), rel=1e-3)
    assert points[1].vout40_mvpp == pytest.approx(200 * 10 ** (-6 / 40), rel=1e-3)
    assert [point.vout40_bound for point in points] == [0, 0]


def test_missing_level_fails():
    with pytest.raises(DataError, match="no curve file for point 2 at 200 mVpp"):
        curve(CASES / "hd3_curve_gap")


def test_post(run_post):
    process = run_post("hd3_curve", CASES / "hd3_curve")
    assert process.returncode == 0, process.stderr
    lines = [line.partition(" = ") for line in process.stdout.splitlines()]
    hd3 = [float(value) for name, _, value in lines if name == "hd3_dbc"]
    assert hd3 == [pytest.approx(-52, abs=0.1), pytest.approx(-34, abs=0.1)]


@pytest.mark.parametrize("folder", ["hd3_curve_gap", "hd3", "absent"])
def test_missing_files_fail(run_post, folder):
    process = run_post("hd3_curve", CASES / folder)
    assert process.returncode != 0
    assert "hd3_dbc" not in parse_figures(process.stdout)
