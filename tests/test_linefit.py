import numpy as np
import pytest

from vgameas.linefit import linear_span, total_span


def jumped_curve(slope, low=0.45, high=1.25):
    """Straight between low and high, with a 6 dB jump and a shallow slope outside."""
    vc = np.round(np.arange(0.30, 1.4001, 0.01), 6)
    gain = slope * (vc - low)
    gain = np.where(vc < low - 1e-4, -6 - 10 * (low - vc), gain)
    gain = np.where(vc > high + 1e-4, slope * (high - low) + 6 + 10 * (vc - high), gain)
    return vc, gain


def reference_span(vc, gain_db, tolerance_db):
    best = 0.0
    for start in range(vc.size):
        for stop in range(start + 2, vc.size + 1):
            x, y = vc[start:stop], gain_db[start:stop]
            residual = y - np.polyval(np.polyfit(x, y, 1), x)
            if np.abs(residual).max() <= tolerance_db:
                best = max(best, y.max() - y.min())
    return best


def test_straight_part_between_jumps():
    vc, gain = jumped_curve(60)
    fit = linear_span(vc, gain)
    assert fit.span_db == pytest.approx(48, abs=1e-9)
    assert (fit.vc_low, fit.vc_high) == pytest.approx((0.45, 1.25))
    assert fit.slope_db_per_v == pytest.approx(60)
    assert fit.worst_residual_db < 1e-9
    assert total_span(gain) == pytest.approx(48 + 12 + 3)


def test_straight_part_off_centre_both_ways():
    vc, gain = jumped_curve(50, low=0.35, high=0.95)
    fit = linear_span(vc, gain)
    assert (fit.vc_low, fit.vc_high, fit.span_db) == pytest.approx((0.35, 0.95, 30))
    vc, gain = jumped_curve(50, low=0.75, high=1.35)
    fit = linear_span(vc, gain)
    assert (fit.vc_low, fit.vc_high, fit.span_db) == pytest.approx((0.75, 1.35, 30))


def test_falling_gain_and_falling_sweep():
    vc, gain = jumped_curve(60)
    fit = linear_span(vc, -gain)
    assert fit.slope_db_per_v == pytest.approx(-60)
    assert fit.span_db == pytest.approx(48)
    fit = linear_span(vc[::-1], gain[::-1])
    assert (fit.vc_low, fit.vc_high, fit.slope_db_per_v) == pytest.approx((0.45, 1.25, 60))


def test_bent_ends_match_brute_force():
    vc = np.linspace(0.3, 1.4, 45)
    gain = 35 * np.tanh((vc - 0.8) / 0.3)
    fit = linear_span(vc, gain)
    assert fit.span_db == pytest.approx(reference_span(vc, gain, 1.5), abs=1e-9)
    assert 30 < fit.span_db < total_span(gain) - 5
    assert fit.worst_residual_db <= 1.5
    wider = linear_span(vc, gain, tolerance_db=3.0)
    assert wider.span_db == pytest.approx(reference_span(vc, gain, 3.0), abs=1e-9)
    assert wider.span_db > fit.span_db + 2


def test_worst_residual_of_a_bow():
    vc = np.linspace(0.3, 1.4, 101)
    u = (vc - 0.85) / 0.55
    fit = linear_span(vc, 40 * u + 0.9 * u**2)
    assert fit.span_db == pytest.approx(80, abs=1e-9)
    assert fit.worst_residual_db == pytest.approx(0.9 * (1 - np.mean(u**2)), abs=1e-9)


@pytest.mark.parametrize(
    "vc, gain",
    [
        ([0.3, 0.5, 0.4], [1.0, 2.0, 3.0]),
        ([0.3, 0.3, 0.4], [1.0, 2.0, 3.0]),
        ([0.3, 0.4, 0.5], [1.0, np.nan, 3.0]),
        ([0.3], [1.0]),
        ([0.3, 0.4], [1.0, 2.0, 3.0]),
    ],
)
def test_bad_sweep_fails(vc, gain):
    with pytest.raises(ValueError):
        linear_span(vc, gain)
