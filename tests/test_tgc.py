import numpy as np
import pytest

from conftest import CASES, parse_figures
from vgameas.data import DataError
from vgameas.tgc import ramp, recovery

FREQUENCY = 2e6
STEP = 20e-9


def tone(time, amplitude):
    return 2e-3 + 50 * time + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.5)


def ramp_record(slope_sign=1, bow_db=0.0):
    """vc ramps 0.3 to 1.4 V from 2 to 24 us; the holds sit 10 dB off the law."""
    time = np.arange(1301) * STEP
    vc = np.clip(0.3 + 0.05e6 * (time - 2e-6), 0.3, 1.4)
    u = (vc - 0.85) / 0.55
    level_db = slope_sign * 20 * u + bow_db * u**2
    level_db = np.where(time < 2e-6, level_db - 10 * slope_sign, level_db)
    level_db = np.where(time > 24e-6, level_db + 10 * slope_sign, level_db)
    return time, tone(time, 0.01 * 10 ** (level_db / 20)), vc


# Periods centred 2.25 to 23.75 us, vc 0.3125 to 1.3875 V
RAMP_VC = 0.3125 + 0.025 * np.arange(44)


@pytest.mark.parametrize("slope_sign", [1, -1])
def test_ramp_span_inside_control_range(slope_sign):
    span_db, fit = ramp(*ramp_record(slope_sign))
    assert span_db == pytest.approx(40 / 1.1 * 1.075, abs=0.1)
    assert fit.span_db == pytest.approx(span_db, abs=1e-9)
    assert fit.slope_db_per_v == pytest.approx(slope_sign * 40 / 1.1, abs=0.1)
    assert (fit.vc_low, fit.vc_high) == pytest.approx((0.3125, 1.3875))
    assert fit.worst_residual_db < 0.05


def test_ramp_worst_deviation_of_a_bow():
    span_db, fit = ramp(*ramp_record(bow_db=0.9))
    u = (RAMP_VC - 0.85) / 0.55
    assert fit.worst_residual_db == pytest.approx(0.9 * (u.max() ** 2 - np.mean(u**2)), abs=0.03)
    assert span_db == pytest.approx(40 / 1.1 * 1.075, abs=0.1)


def reset_record(settle, vc_start=1.4):
    """vc falls from 1.4 to 0.3 V at 3 us; settle gives the relative amplitude after it."""
    time = np.arange(751) * STEP
    after = np.arange(751) >= 150
    vc = np.where(after, 0.3, 1.4)
    vc[:25] = vc_start
    since = np.where(after, time - 3e-6, 0.0)
    amplitude = np.where(after, 0.01 * settle(since), 0.1)
    return time, tone(time, amplitude), vc


def test_recovery_from_below():
    time, vout, vc = reset_record(lambda t: 1 - 0.5 * np.exp(-t / 1e-6))
    assert recovery(time, vout, vc).envelope_s == pytest.approx(1.75e-6, abs=1e-9)
    time, vout, vc = reset_record(lambda t: 1 - 0.5 * np.exp(-t / 2e-6))
    assert recovery(time, vout, vc).envelope_s == pytest.approx(3.25e-6, abs=1e-9)


def test_recovery_from_above_after_a_rising_edge():
    time, vout, vc = reset_record(lambda t: 1 + 0.8 * np.exp(-t / 1e-6), vc_start=0.3)
    assert recovery(time, vout, vc).envelope_s == pytest.approx(2.25e-6, abs=1e-9)


def test_recovery_waits_for_a_late_excursion():
    def settle(t):
        return np.where((t >= 3e-6) & (t < 3.5e-6), 0.7, 1 - 0.5 * np.exp(-t / 0.2e-6))

    time, vout, vc = reset_record(settle)
    assert recovery(time, vout, vc).envelope_s == pytest.approx(3.75e-6, abs=1e-9)


def test_recovery_with_a_still_baseline_is_the_envelope_time():
    time, vout, vc = reset_record(lambda t: 1 - 0.5 * np.exp(-t / 1e-6))
    reset = recovery(time, vout, vc)
    assert reset.settled_s == pytest.approx(reset.envelope_s, abs=1e-12)
    assert reset.amplitude == pytest.approx(0.01, rel=0.01)


def baseline_record(shift, length=30e-6):
    """vc falls at 3 us; a steady 10 mV tone rides on 2 mV plus a shift that decays with 2 us."""
    time = np.arange(int(round(length / STEP)) + 1) * STEP
    after = time >= 3e-6 - 1e-12
    vc = np.where(after, 0.3, 1.4)
    since = np.where(after, time - 3e-6, 0.0)
    baseline = 2e-3 + np.where(after, shift * np.exp(-since / 2e-6), 0.0)
    return time, baseline + 0.01 * np.sin(2 * np.pi * FREQUENCY * time + 0.5), vc


# Period means fall to 1 mV, a tenth of the tone, at 2 us ln(33 mV sinh(x)/x / 1 mV) = 7.0 us, so
# the period centred 7.25 us after the step is the first inside; 6.75 us is 13 % outside.
@pytest.mark.parametrize("shift", [33e-3, -33e-3])
def test_baseline_sets_the_recovery(shift):
    reset = recovery(*baseline_record(shift))
    assert reset.settled_s == pytest.approx(7.25e-6, abs=1e-9)
    assert reset.envelope_s <= 0.75e-6
    assert reset.baseline == pytest.approx(2e-3, abs=1e-6)
    assert reset.amplitude == pytest.approx(0.01, rel=1e-3)

    # Mean over 0.75 to 1.25 us after the step, less the settled baseline
    expected = shift * np.exp(-0.5) * 2 * 2e-6 / 0.5e-6 * np.sinh(0.5e-6 / (2 * 2e-6))
    assert reset.baseline_probe == pytest.approx(expected, abs=2e-6)


def test_recovery_needs_a_falling_step_and_a_settled_end():
    time, vout, vc = reset_record(lambda t: 1 + 0 * t)
    with pytest.raises(DataError, match="falls"):
        recovery(time, vout, np.full_like(vc, 1.4))
    with pytest.raises(DataError, match="reference"):
        recovery(time[:250], vout[:250], vc[:250])


def test_recovery_needs_a_still_baseline_at_the_end():
    with pytest.raises(DataError, match="too short"):
        recovery(*baseline_record(33e-3, length=12e-6))


def test_post(run_post):
    process = run_post("tgc", CASES / "tgc")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["ramp_span_db"] == pytest.approx(39.0, abs=0.1)
    assert figures["ramp_linear_db"] == pytest.approx(0.56, abs=0.05)
    assert figures["ramp_linear_span_db"] == pytest.approx(figures["ramp_span_db"])
    assert figures["envelope_recovery_us"] == pytest.approx(1.75, abs=1e-3)

    # Baseline 12 mV e^(-t/1 us) over 1 mV: inside 1 mV from the period centred 2.75 us on
    assert figures["recovery_us"] == pytest.approx(2.75, abs=1e-3)

    # Mean 0.75 to 1.25 us after the step, where the growing tone adds about 0.14 mV
    since = np.linspace(0.75e-6, 1.25e-6, 100001)
    phase = 2 * np.pi * FREQUENCY * (since + 3e-6) + 0.4
    window = 12e-3 * np.exp(-since / 1e-6) + 0.01 * (1 - 0.5 * np.exp(-since / 1e-6)) * np.sin(phase)
    assert figures["baseline_1us_mv"] == pytest.approx(1e3 * window.mean(), abs=0.01)
    assert figures["reset_tone_mv"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("folder", ["hd3", "absent", "tgc_garbled"])
def test_missing_records_fail(run_post, folder):
    process = run_post("tgc", CASES / folder)
    assert process.returncode != 0
    assert "recovery_us" not in process.stdout
