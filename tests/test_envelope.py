import numpy as np
import pytest

from vgameas.data import DataError
from vgameas.envelope import tone_envelope

FREQUENCY = 2e6
PERIOD = 0.5e-6


def ramp_record(step, rise_db, offset):
    time = np.arange(int(round(20e-6 / step)) + 1) * step
    amplitude = 1e-3 * 10 ** (rise_db * time / 20e-6 / 20)
    signal = offset(time) + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    return time, signal


@pytest.mark.parametrize("step", [10e-9, 3e-9])
@pytest.mark.parametrize("rise_db", [40, -40])
def test_ramp_of_40_db(step, rise_db):
    time, signal = ramp_record(step, rise_db, lambda t: 0.2 + 0 * t)
    centres, amplitudes = tone_envelope(time, signal, FREQUENCY)
    assert centres.size == 40
    np.testing.assert_allclose(centres, (np.arange(40) + 0.5) * PERIOD)
    expected_db = 20 * np.log10(1e-3) + rise_db * centres / 20e-6
    np.testing.assert_allclose(20 * np.log10(amplitudes), expected_db, atol=0.1)
    span = 20 * np.log10(amplitudes[-1] / amplitudes[0])
    assert span == pytest.approx(rise_db * 39 / 40, abs=0.02)


def test_drift_does_not_count():
    time, signal = ramp_record(10e-9, 0, lambda t: 0.5 + 1e3 * t)
    _, amplitudes = tone_envelope(time, signal, FREQUENCY)
    np.testing.assert_allclose(amplitudes, 1e-3, rtol=1e-4)

    time, signal = ramp_record(10e-9, 0, lambda t: 0.01 * np.exp(-t / 2e-6))
    _, amplitudes = tone_envelope(time, signal, FREQUENCY)
    np.testing.assert_allclose(amplitudes, 1e-3, rtol=0.03)


def test_short_or_uneven_record_fails():
    time = np.arange(40) * 10e-9
    with pytest.raises(DataError, match="shorter"):
        tone_envelope(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    time = np.arange(400) * 10e-9
    time[200:] += 3e-9
    with pytest.raises(DataError, match="uniform"):
        tone_envelope(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
