import numpy as np
import pytest

from conftest import CASES, parse_figures
from vgameas.data import DataError
from vgameas.gain import end_gains


def test_linear_span_reaches_40_db(run_post):
    process = run_post("gain", CASES / "gain")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures == pytest.approx(
        {
            "span_db": 63,
            "linear_span_db": 48,
            "linear_ok": 1,
            "slope_db_per_v": 60,
            "vc_low": 0.45,
            "vc_high": 1.25,
            "window_v": 0.8,
            "gain_min_db": -17.5,
            "gain_max_db": 45.5,
            "gain_0v6_db": -1,
            "gain_0v8_db": 11,
            "gain_1v0_db": 23,
        }
    )


def test_linear_span_short_of_40_db(run_post):
    process = run_post("gain", CASES / "gain_short")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["linear_span_db"] == pytest.approx(36)
    assert figures["span_db"] == pytest.approx(51)
    assert figures["linear_ok"] == 0


@pytest.mark.parametrize("folder", ["gain_garbled", "absent"])
def test_garbled_or_missing_sweep_fails(run_post, folder):
    process = run_post("gain", CASES / folder)
    assert process.returncode != 0
    assert "linear_ok" not in process.stdout


def test_coarse_sweep_fits_on_the_fine_grid(run_post):
    # Expected figures are those of the exact law on a 10 mV grid
    process = run_post("gain", CASES / "gain_coarse")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["linear_span_db"] == pytest.approx(32.379, abs=0.02)
    assert figures["vc_low"] == pytest.approx(0.51)
    assert figures["vc_high"] == pytest.approx(1.19)
    assert figures["slope_db_per_v"] == pytest.approx(51.79, rel=0.01)
    assert figures["span_db"] == pytest.approx(40.452, abs=0.001)


def test_end_gains_need_both_ends_of_the_range():
    vc = np.array([0.3, 0.35, 1.35, 1.4])
    assert end_gains(vc, np.array([-5.0, -2.0, 50.0, 52.0])) == (-5.0, 52.0)
    assert end_gains(vc[::-1], np.array([52.0, 50.0, -2.0, -5.0])) == (-5.0, 52.0)
    with pytest.raises(DataError):
        end_gains(vc[:-1], np.array([-5.0, -2.0, 50.0]))
