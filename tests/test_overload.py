import numpy as np
import pytest

from conftest import CASES, parse_figures
from vgameas.data import DataError
from vgameas.overload import recovery

FREQUENCY = 2e6
STEP = 20e-9


def burst_record(shift, stop=3e-6, length=30e-6):
    """Gate high from 1 us to stop; after it a steady 10 mV tone on 2 mV plus a shift that decays with 2 us."""
    time = np.arange(int(round(length / STEP)) + 1) * STEP
    burst = ((time >= 1e-6 - 1e-12) & (time < stop - 1e-12)).astype(float)
    after = time >= stop - 1e-12
    since = np.where(after, time - stop, 0.0)
    baseline = 2e-3 + np.where(after, shift * np.exp(-since / 2e-6), 0.0)
    amplitude = np.where(burst > 0, 0.3, 0.01)
    return time, baseline + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.5), burst


# The shift falls to 1 mV, a tenth of the tone, 7.0 us after the burst (see test_tgc)
@pytest.mark.parametrize("shift", [33e-3, -33e-3])
@pytest.mark.parametrize("stop", [3e-6, 5e-6])
def test_recovery_counts_from_the_end_of_the_burst(shift, stop):
    result = recovery(*burst_record(shift, stop))
    assert result.settled_s == pytest.approx(7.25e-6, abs=1e-9)
    assert result.envelope_s <= 0.75e-6
    assert result.amplitude == pytest.approx(0.01, rel=1e-3)
    expected = shift * np.exp(-0.5) * 2 * 2e-6 / 0.5e-6 * np.sinh(0.5e-6 / (2 * 2e-6))
    assert result.baseline_probe == pytest.approx(expected, abs=2e-6)


def test_burst_must_end_and_the_record_settle():
    time, vout, burst = burst_record(33e-3)
    with pytest.raises(DataError, match="falls"):
        recovery(time, vout, np.ones_like(burst))
    with pytest.raises(DataError, match="too short"):
        recovery(*burst_record(33e-3, length=12e-6))


def test_post(run_post):
    process = run_post("overload", CASES / "overload")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["recovery_us"] == pytest.approx(7.25, abs=1e-3)
    assert figures["baseline_1us_mv"] == pytest.approx(-20.07, abs=0.02)
    assert figures["tone_mv"] == pytest.approx(10, rel=1e-3)
    assert figures["envelope_recovery_us"] <= 0.75


@pytest.mark.parametrize("folder", ["overload_garbled", "tgc", "absent"])
def test_missing_or_garbled_record_fails(run_post, folder):
    process = run_post("overload", CASES / folder)
    assert process.returncode != 0
    assert "recovery_us" not in process.stdout
