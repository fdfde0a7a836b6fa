import numpy as np
import pytest

from conftest import CASES, parse_figures
from vgameas.data import read_table
from vgameas.lawfit import FitError, Law, fit_law, fit_window

KNOWN = Law(i0c=1.0e-6, specific=0.4e-6, n=1.2, u=0.17, theta=0.04, vc0=0.78, temp_c=27.0)


def case():
    return read_table(CASES / "law" / "law.txt", ["vc", "ia", "ib"])


def test_law_recovered_from_its_own_currents():
    fit = fit_law(*case(), 27.0)
    law = fit.law
    assert law.i0c == pytest.approx(1.0e-6, rel=1e-3)
    assert law.specific == pytest.approx(0.4e-6, rel=1e-2)
    assert law.n == pytest.approx(1.2, rel=1e-2)
    assert law.u == pytest.approx(0.17, rel=1e-2)
    assert law.theta == pytest.approx(0.04, abs=5e-3)
    assert law.vc0 == pytest.approx(0.78, abs=1e-4)
    assert law.k == pytest.approx(KNOWN.k, rel=1e-3)
    assert fit.worst_db < 1e-3
    assert (fit.ia_limit, fit.ib_limit) == pytest.approx((14e-6, 14e-6))


def test_known_k_by_hand():
    # q = ln(1 + e^(0.17 / (2 * 1.2 * UT))) at 27 C, then Is q^2 / (1 + theta q) over the floor
    assert KNOWN.k == pytest.approx(2.8227, rel=1e-3)


def test_window_leaves_out_the_limited_ends():
    vc, ia, ib = case()
    inside, _, _ = fit_window(vc, ia, ib)
    assert vc[inside].min() == pytest.approx(0.3)
    assert np.all(ia[inside] < 0.9 * 14e-6) and np.all(ib[inside] < 0.9 * 14e-6)
    assert vc[inside].max() < 1.4


def test_doubled_floor_and_scaled_currents_follow():
    vc, ia, ib = case()
    fit = fit_law(vc, 2 * ia, 2 * ib, 27.0)
    assert fit.law.i0c == pytest.approx(2.0e-6, rel=1e-3)
    assert fit.law.specific == pytest.approx(0.8e-6, rel=1e-2)
    assert fit.law.k == pytest.approx(KNOWN.k, rel=1e-3)


def test_centre_moves_with_a_shifted_sweep():
    vc, ia, ib = case()
    fit = fit_law(vc + 0.05, ia, ib, 27.0)
    assert fit.law.vc0 == pytest.approx(0.83, abs=1e-4)


def test_swapped_branches_fail():
    vc, ia, ib = case()
    with pytest.raises(FitError):
        fit_law(vc, ib, ia, 27.0)


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "negative"])
def test_garbled_sweep_fails(damage):
    vc, ia, ib = case()
    if damage == "nan":
        ia[50] = np.nan
    elif damage == "short":
        vc, ia, ib = vc[:100], ia[:100], ib[:100]
    elif damage == "falling":
        vc = vc[::-1]
    else:
        ib[70] = -1e-6
    with pytest.raises(FitError):
        fit_law(vc, ia, ib, 27.0)


def test_law_post_prints_the_constants(run_post, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    process = run_post("law", CASES / "law")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["law_i0c_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["law_k"] == pytest.approx(2.8227, rel=1e-3)
    assert figures["law_u_mv"] == pytest.approx(170, rel=1e-2)
    assert figures["law_vc0_v"] == pytest.approx(0.78, abs=1e-4)
    assert figures["law_ia_limit_ua"] == pytest.approx(14)


def test_law_post_fails_on_a_garbled_file(run_post, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    process = run_post("law", CASES / "law_garbled")
    assert process.returncode != 0
    assert "law_k" not in process.stdout


def test_law_post_fails_without_a_temperature(run_post, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    process = run_post("law", CASES / "law")
    assert process.returncode != 0


@pytest.mark.parametrize(
    "folder, u_pct, vc0_mv",
    [("law_temp", 3.0, 10.0), ("law_temp_falling", -2.0, -5.0)],
)
def test_law_drift_from_0_to_70_c(run_post, folder, u_pct, vc0_mv):
    process = run_post("law", CASES / folder, "--temperatures")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["law_u_drift_pct"] == pytest.approx(u_pct, abs=0.05)
    assert figures["law_vc0_drift_mv"] == pytest.approx(vc0_mv, abs=0.2)
    assert figures["law_u_0c_mv"] == pytest.approx(170, rel=1e-2)


def test_law_drift_needs_both_temperatures(run_post):
    process = run_post("law", CASES / "law_temp_half", "--temperatures")
    assert process.returncode != 0
    assert "law_u_drift_pct" not in process.stdout
