import pytest

from conftest import CASES
from vgameas.data import DataError
from vgameas.datasheet import figure, read_figures, spread


def test_figures_from_deck_and_post():
    figures = read_figures(CASES / "run_logs")
    assert figure(figures, "gain_max_db") == 54.3945
    assert figure(figures, "psrr_dm_in_max_db") == 74.9326
    assert figure(figures, "baseline_1us_mv") == -31.0152
    assert figures["input_loss_db"] == [0.9, 2.1]
    assert "imax" not in figures and "v(b)" not in figures


def test_missing_repeated_or_garbled_figures_fail():
    figures = read_figures(CASES / "run_logs")
    with pytest.raises(DataError, match="no figure"):
        figure(figures, "en_nv")
    with pytest.raises(DataError, match="2 times"):
        figure(figures, "input_loss_db")
    with pytest.raises(DataError, match="not a number"):
        read_figures(CASES / "run_logs_garbled")
    with pytest.raises(DataError, match="no run.log or command.log"):
        read_figures(CASES / "absent")


def test_figures_from_a_command_bench():
    figures = read_figures(CASES / "run_logs_command")
    assert figure(figures, "ptat_pm_deg") == 71.97
    assert figure(figures, "ctat_pm_deg") == 54.98
    assert "refloop" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_least_and_greatest_in_either_order(order):
    values = {"tt": 2.0, "ss_1v62_0c": -3.0, "ff_1v98_70c": 5.0, "ss_1v62_70c": 1.0}
    result = spread(dict(list(values.items())[::order]))
    assert (result.low, result.low_corner) == (-3.0, "ss_1v62_0c")
    assert (result.high, result.high_corner) == (5.0, "ff_1v98_70c")
    assert result.typical == 2.0


def test_spread_needs_the_typical_corner():
    with pytest.raises(DataError, match="typical"):
        spread({"ss_1v62_0c": 1.0, "ff_1v98_70c": 2.0})
