import numpy as np
import pytest

from conftest import CASES, parse_figures
from vgameas.data import DataError
from vgameas.gain_temp import largest_change


def test_fixed_points_and_drift(run_post):
    process = run_post("gain_temp", CASES / "gain_temp")
    assert process.returncode == 0, process.stderr
    assert parse_figures(process.stdout) == pytest.approx(
        {
            "gain_0v6_0c_db": 16,
            "gain_0v6_70c_db": 18.5,
            "gain_0v8_0c_db": 28,
            "gain_0v8_70c_db": 28.5,
            "gain_1v0_0c_db": 40,
            "gain_1v0_70c_db": 38.5,
            "slope_0c_db_per_v": 60,
            "slope_70c_db_per_v": 50,
            "drift_db": 2.5,
            "drift_vc": 0.6,
        }
    )


@pytest.mark.parametrize("folder", ["gain_temp_short", "gain_temp_garbled", "absent"])
def test_short_garbled_or_missing_sweep_fails(run_post, folder):
    process = run_post("gain_temp", CASES / folder)
    assert process.returncode != 0
    assert "drift_db" not in process.stdout


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_change_in_either_direction_and_at_either_end(sign):
    vc = np.round(0.3 + 0.05 * np.arange(23), 6)
    cold = np.zeros_like(vc)
    hot = sign * np.where(vc < 0.6, 9.0, 0.0)
    hot[vc == 0.6] = sign * 1.0
    hot[vc == 1.05] = sign * 2.0
    assert largest_change(vc, cold, hot) == (2.0, 1.05)
    hot[vc == 0.6] = sign * 3.0
    assert largest_change(vc, cold, hot) == (3.0, 0.6)
    assert largest_change(vc, hot, cold) == (3.0, 0.6)


def test_largest_change_needs_both_ends_of_the_range():
    vc = np.round(0.3 + 0.05 * np.arange(15), 6)
    with pytest.raises(DataError, match="1.05"):
        largest_change(vc, np.zeros_like(vc), np.ones_like(vc))
