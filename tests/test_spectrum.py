import numpy as np
import pytest

from vgameas.data import DataError
from vgameas.spectrum import harmonics

FREQUENCY = 2e6


def record(step, amplitude=0.1, hd2_dbc=-70.0, hd3_dbc=-50.0, duration=8e-6):
    time = np.arange(int(round(duration / step)) + 1) * step
    phase = 2 * np.pi * FREQUENCY * time
    signal = 0.4 + 3e3 * time + amplitude * (
        np.sin(phase + 0.3)
        + 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.0)
        + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 2.0)
    )
    return time, signal


@pytest.mark.parametrize("step", [1e-9, 10e-9])
def test_coherent_record(step):
    result = harmonics(*record(step), FREQUENCY, periods=10)
    assert result.coherent
    assert result.hd3_dbc == pytest.approx(-50, abs=0.1)
    assert result.hd2_dbc == pytest.approx(-70, abs=0.1)
    assert result.amplitude == pytest.approx(0.1, rel=1e-3)
    assert result.fundamental_pp == pytest.approx(0.2, rel=1e-3)
    assert result.peak_to_peak == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("step", [3e-9, 7e-9])
def test_record_that_is_not_coherent(step):
    result = harmonics(*record(step), FREQUENCY, periods=10)
    assert not result.coherent
    assert result.hd3_dbc == pytest.approx(-50, abs=0.1)
    assert result.hd2_dbc == pytest.approx(-70, abs=0.1)
    assert result.amplitude == pytest.approx(0.1, rel=1e-3)


def test_harmonics_in_both_orders():
    result = harmonics(*record(2e-9, hd2_dbc=-45, hd3_dbc=-65), FREQUENCY)
    assert (result.hd2_dbc, result.hd3_dbc) == pytest.approx((-45, -65), abs=0.1)


def test_periods_from_the_end():
    time, signal = record(2e-9, duration=10e-6)
    early = time < 5e-6
    signal[early] = record(2e-9, amplitude=0.05, duration=10e-6)[1][early]
    assert harmonics(time, signal, FREQUENCY, periods=10).amplitude == pytest.approx(0.1, rel=1e-3)
    assert harmonics(time, signal, FREQUENCY, periods=20).amplitude == pytest.approx(0.075, rel=0.02)


def test_short_record_fails():
    with pytest.raises(DataError, match="periods"):
        harmonics(*record(1e-9, duration=4e-6), FREQUENCY, periods=10)


def test_uneven_grid_fails():
    time, signal = record(1e-9)
    time[3000:] += 0.4e-9
    with pytest.raises(DataError, match="uniform"):
        harmonics(time, signal, FREQUENCY)


def test_no_tone_fails():
    time, _ = record(1e-9)
    with pytest.raises(DataError):
        harmonics(time, np.zeros_like(time), FREQUENCY)
