import pytest

from conftest import CASES, parse_figures
from vgameas.testmode_logic import expected_enables

ROUTES = CASES / "routes"


def test_clean_sequence_has_no_route_error(run_post):
    process = run_post("testmode_logic", ROUTES / "clean")
    assert process.returncode == 0, process.stderr
    figures = parse_figures(process.stdout)
    assert figures["route_errors"] == 0
    assert figures["ia_ua"] == pytest.approx(28.9)
    assert figures["cm1_error_mv"] == pytest.approx(-0.4)
    assert figures["off_ua"] == pytest.approx(0.04)


@pytest.mark.parametrize(
    "variant, errors",
    [
        ("lsb_first", 6),   # code 1 loads as 1000 and code 4 as 0010: three enables and a reading each
        ("midlevel", 2),    # en_i0 at vdd/2 at the last two checks
        ("glitch", 1),      # en_ib high for 3 ns while 0100 loads
        ("no_current", 1),  # t_ia asserted, no current into atest
    ],
)
def test_each_fault_counts(run_post, variant, errors):
    process = run_post("testmode_logic", ROUTES / variant)
    assert process.returncode == 0, process.stderr
    assert parse_figures(process.stdout)["route_errors"] == errors


def test_code_table_follows_the_note():
    assert [name for name, on in expected_enables(0b0001).items() if on] == ["en_ia"]
    assert [name for name, on in expected_enables(0b1000).items() if on] == ["en_short"]
    assert [name for name, on in expected_enables(0b1101).items() if on] == ["en_short", "en_cm2"]
    assert not any(expected_enables(0b0110).values())


def test_garbled_or_missing_input_fails(run_post, tmp_path):
    assert run_post("testmode_logic", ROUTES / "garbled_checks").returncode != 0
    assert run_post("testmode_logic", tmp_path).returncode != 0
    (tmp_path / "checks.txt").write_text((ROUTES / "clean" / "checks.txt").read_text())
    assert run_post("testmode_logic", tmp_path).returncode != 0


def test_check_outside_the_run_fails(run_post, tmp_path):
    (tmp_path / "waves.txt").write_text((ROUTES / "clean" / "waves.txt").read_text())
    (tmp_path / "checks.txt").write_text("time code meter window\n5e-6 0 current 4e-6\n")
    assert run_post("testmode_logic", tmp_path).returncode != 0
