import pytest

from conftest import CASES, parse_figures

ECHOES = ["4", "8", "12", "16"]


def test_ramp_echo_gains(run_post):
    process = run_post("records", CASES, "ramp", str(CASES / "records"), "--echoes", *ECHOES)
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["ramp_first_gain_db"] == pytest.approx(0, abs=1e-3)
    assert figures["ramp_last_gain_db"] == pytest.approx(30, abs=1e-3)
    assert figures["ramp_span_db"] == pytest.approx(30, abs=1e-3)
    assert figures["ramp_linear_span_db"] == pytest.approx(24, abs=1e-3)
    assert figures["ramp_worst_db"] == pytest.approx(0, abs=1e-3)
    assert figures["ramp_slope_db_per_v"] == pytest.approx(60, abs=1e-2)


def test_ramp_echo_outside_the_record_fails(run_post):
    process = run_post("records", CASES, "ramp", str(CASES / "records"), "--echoes", "4", "19.9")
    assert process.returncode != 0
    assert "ramp_span_db" not in process.stdout


def test_ramp_without_its_source_fails(run_post):
    process = run_post("records", CASES, "ramp", str(CASES / "records_coarse"), "--echoes", *ECHOES)
    assert process.returncode != 0


def test_linearity_with_a_known_ripple(run_post):
    process = run_post("records", CASES, "linearity", str(CASES / "records"))
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["points"] == 1101
    assert figures["span_db"] == pytest.approx(66, abs=0.5)
    assert figures["slope_db_per_v"] == pytest.approx(60, abs=0.1)
    assert figures["line40_worst_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["line40_vc_high"] - figures["line40_vc_low"] == pytest.approx(40 / 60, abs=0.01)


def test_linearity_in_2_mv_steps_fails(run_post):
    process = run_post("records", CASES, "linearity", str(CASES / "records_coarse"))
    assert process.returncode != 0
    assert "span_db" not in process.stdout
