import numpy as np
import pytest

from vgameas import stagefit
from vgameas.lawfit import FitError, ekv_gm

TEMP = 27.0
OMEGA = 2 * np.pi * 2e6


def excitations(y):
    """Two independent voltage pairs and the currents that y gives for them."""
    voltages = np.array([[0.4 + 0.01j, 3.5 - 1.4j], [-390 + 116j, 56000 - 20000j]])
    return [np.concatenate([v, y @ v]) for v in voltages]


def test_two_port_recovers_a_known_admittance():
    y = np.array([[1j * OMEGA * 1.2e-12, 1j * OMEGA * 70e-15], [-1.3e-3 + 1j * OMEGA * 70e-15, 20e-6 + 1j * OMEGA * 240e-15]])
    drive, inject = excitations(y)
    np.testing.assert_allclose(stagefit.two_port(drive, inject), y, rtol=1e-9)


def test_two_port_fails_on_one_excitation_twice():
    y = np.eye(2) * 1e-6
    drive, _ = excitations(y)
    with pytest.raises(FitError):
        stagefit.two_port(drive, drive)
    with pytest.raises(FitError):
        stagefit.two_port(drive[:3], drive)


def test_pair_fit_known_answer():
    current = np.geomspace(5e-6, 60e-6, 6)
    gm = ekv_gm(current, 1.6, 300e-6, TEMP)
    fit = stagefit.fit_pair(current, gm, TEMP)
    assert fit.n == pytest.approx(1.6, rel=1e-3)
    assert fit.specific == pytest.approx(300e-6, rel=1e-2)
    assert fit.worst < 1e-4


def test_pair_fit_sees_a_doubled_gm():
    current = np.geomspace(5e-6, 60e-6, 6)
    fit = stagefit.fit_pair(current, 2 * ekv_gm(current, 1.6, 300e-6, TEMP), TEMP)
    assert fit.n == pytest.approx(0.8, rel=1e-3)


def test_pair_fit_fails_on_bad_input():
    current = np.geomspace(5e-6, 60e-6, 6)
    gm = ekv_gm(current, 1.6, 300e-6, TEMP)
    gm[2] = np.nan
    with pytest.raises(FitError):
        stagefit.fit_pair(current, gm, TEMP)
    with pytest.raises(FitError):
        stagefit.fit_pair(current, -np.abs(gm), TEMP)


def test_output_fit_known_answer():
    pair = np.repeat(np.geomspace(5e-6, 60e-6, 5), 3)
    load = np.tile([0.7e-6, 2e-6, 6e-6], 5)
    conductance = ekv_gm(load, 1.2, 0.5e-6, TEMP) + 0.16 * pair + 0.3 * load
    fit = stagefit.fit_output(pair, load, conductance, TEMP)
    assert fit.n == pytest.approx(1.2, rel=1e-3)
    assert fit.specific == pytest.approx(0.5e-6, rel=1e-2)
    assert fit.per_pair == pytest.approx(0.16, rel=1e-2)
    assert fit.per_load == pytest.approx(0.3, rel=5e-2)


def test_output_fit_drops_a_negative_term():
    pair = np.repeat(np.geomspace(5e-6, 60e-6, 5), 3)
    load = np.tile([0.7e-6, 2e-6, 6e-6], 5)
    conductance = ekv_gm(load, 1.2, 0.5e-6, TEMP) + 0.16 * pair - 0.2 * load
    fit = stagefit.fit_output(pair, load, conductance, TEMP)
    assert fit.per_load == 0
    assert fit.per_pair > 0


def test_miller_line():
    gain = np.array([2.0, 8.0, 20.0, 45.0])
    capacitance = 1.0e-12 + 70e-15 * (1 + gain)
    cgs, cgd, worst = stagefit.miller(gain, capacitance)
    assert (cgs, cgd) == pytest.approx((1.0e-12, 70e-15), rel=1e-9)
    assert worst < 1e-20
    with pytest.raises(FitError):
        stagefit.miller(np.full(4, 3.0), capacitance)


def test_coupling_known_cell():
    series, bottom, resistance = 10e-12, 0.2e-12, 1.2e6
    drive = (1j * OMEGA * (series + bottom), 1j * OMEGA * series)
    hold = 1 / resistance + 1j * OMEGA * series
    cell = stagefit.coupling(2e6, drive, hold)
    assert (cell.series, cell.bottom, cell.resistance) == pytest.approx((series, bottom, resistance))
    with pytest.raises(FitError):
        stagefit.coupling(2e6, (drive[1], drive[0]), hold)


def test_single_pole_known_answer():
    frequency = np.array([2e6, 5e6, 10e6, 20e6, 50e6])
    gain, pole = stagefit.single_pole(frequency, 0.84 / (1 + 1j * frequency / 50e6))
    assert (gain, pole) == pytest.approx((0.84, 50e6))
    with pytest.raises(FitError):
        stagefit.single_pole(frequency, 0.84 * (1 + 1j * frequency / 50e6))


def test_noise_corner_known_answer():
    frequency = np.geomspace(5e5, 5e6, 11)
    white, corner = stagefit.noise_corner(frequency, 8e-9 * np.sqrt(1 + 4e5 / frequency))
    assert (white, corner) == pytest.approx((8e-9, 4e5))
    with pytest.raises(FitError):
        stagefit.noise_corner(frequency, np.full(11, np.nan))


def test_source_noise_of_200_ohm():
    assert stagefit.source_noise(200, 27) == pytest.approx(1.8207e-9, rel=1e-3)


def straight_with_ends():
    """Straight at 60 dB/V from 0.45 to 1.25 V, flat with a 6 dB step outside."""
    vc = np.round(np.arange(0.30, 1.4001, 0.025), 6)
    gain = 60 * (vc - 0.45)
    gain = np.where(vc < 0.449, -6.0, gain)
    gain = np.where(vc > 1.251, 54.0, gain)
    return vc, gain


def test_gain_error_inside_the_window_only():
    vc, gain = straight_with_ends()
    model = gain.copy()
    model[vc < 0.449] += 5.0
    model[np.isclose(vc, 0.6)] += 0.3
    model[np.isclose(vc, 1.0)] -= 0.7
    agreement = stagefit.gain_error(vc, gain, model)
    assert agreement.error_db == pytest.approx(0.7)
    assert (agreement.vc_low, agreement.vc_high) == pytest.approx((0.45, 1.25))
    assert agreement.linear_span_db == pytest.approx(48)


def test_gain_error_picks_the_worst_in_either_order():
    vc, gain = straight_with_ends()
    for first, second in ((0.3, -0.7), (-0.7, 0.3)):
        model = gain.copy()
        model[np.isclose(vc, 0.6)] += first
        model[np.isclose(vc, 1.0)] += second
        assert stagefit.gain_error(vc, gain, model).error_db == pytest.approx(0.7)


def test_gain_error_fails_on_garbled_model():
    vc, gain = straight_with_ends()
    model = gain.copy()
    model[5] = np.nan
    with pytest.raises(FitError):
        stagefit.gain_error(vc, gain, model)
    with pytest.raises(FitError):
        stagefit.gain_error(vc, gain, gain[:-1])
