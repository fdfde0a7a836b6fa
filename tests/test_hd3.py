import pytest

from conftest import CASES, parse_figures
from vgameas.hd3 import level_at_limit


def test_crossing_interpolated_in_db():
    level, bound = level_at_limit([0.05, 0.1, 0.2, 0.4], [-60, -48, -36, -24])
    assert bound == 0
    assert level == pytest.approx(0.1 * 2 ** (2 / 3))


def test_first_rising_crossing_is_taken():
    level, bound = level_at_limit([0.1, 0.2, 0.3, 0.4], [-45, -35, -42, -30])
    assert bound == 0
    assert level == pytest.approx(0.1 * 2**0.5)
    level, bound = level_at_limit([0.1, 0.2, 0.4, 0.8], [-50, -45, -42, -38])
    assert bound == 0
    assert level == pytest.approx(0.4 * 2**0.5)


def test_bounds():
    assert level_at_limit([0.1, 0.3, 0.2], [-60, -55, -50]) == (pytest.approx(0.3), 1)
    assert level_at_limit([0.1, 0.3, 0.2], [-38, -35, -30]) == (pytest.approx(0.1), -1)
    assert level_at_limit([0.1, 0.2], [-50, -40]) == (pytest.approx(0.2), 0)


def test_post(run_post):
    process = run_post("hd3", CASES / "hd3")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["hd3_dbc"] == pytest.approx(-50, abs=0.1)
    assert figures["vout_mvpp"] == pytest.approx(200, rel=1e-3)
    assert figures["vout40_mvpp"] == pytest.approx(200 * 10**-0.1, rel=1e-3)
    assert figures["vout40_bound"] == 0


@pytest.mark.parametrize("folder", ["hd3_gap", "tgc", "absent"])
def test_missing_or_misnumbered_files_fail(run_post, folder):
    process = run_post("hd3", CASES / folder)
    assert process.returncode != 0
    assert "vout40_mvpp" not in process.stdout


def test_twenty_only(run_post):
    process = run_post("hd3", CASES / "hd3", "--twenty-only")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["hd3_dbc"] == pytest.approx(-50, abs=0.1)
    assert figures["hd3_ok"] == 1
    assert "vout40_mvpp" not in figures


def test_twenty_only_over_limit(run_post):
    process = run_post("hd3", CASES / "hd3_high", "--twenty-only")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["hd3_dbc"] == pytest.approx(-36, abs=0.1)
    assert figures["hd3_ok"] == 0


@pytest.mark.parametrize("folder", ["hd3_garbled", "absent"])
def test_twenty_only_bad_input_fails(run_post, folder):
    process = run_post("hd3", CASES / folder, "--twenty-only")
    assert process.returncode != 0
    assert "hd3_ok" not in process.stdout
