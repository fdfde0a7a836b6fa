import numpy as np
import pytest

from conftest import CASES
from vgameas.data import DataError, read_table, uniform_step

TABLE = CASES / "table"


def test_named_columns_in_asked_order():
    vc, time = read_table(TABLE / "good.txt", ["vc", "time"])
    np.testing.assert_array_equal(vc, [0.30, 0.31, 0.32])
    np.testing.assert_array_equal(time, [0.0, 1e-9, 2e-9])
    (vout,) = read_table(TABLE / "good.txt", ["VOUT"])
    np.testing.assert_array_equal(vout, [1e-3, -2.5e-3, 4e-3])


@pytest.mark.parametrize(
    "name", ["nan.txt", "text.txt", "short_row.txt", "one_row.txt", "empty.txt", "absent.txt"]
)
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(DataError):
        read_table(TABLE / name, ["time", "vout"])


def test_missing_column_fails():
    with pytest.raises(DataError, match="no column"):
        read_table(TABLE / "good.txt", ["time", "vout_db"])


def test_complex_vector_is_ambiguous():
    (gain,) = read_table(TABLE / "complex.txt", ["g"])
    assert gain[1] == pytest.approx(-6.80451755e-02)
    with pytest.raises(DataError, match="2 times"):
        read_table(TABLE / "complex.txt", ["v(out)"])


def test_uniform_step():
    assert uniform_step(np.arange(100) * 2e-9 + 1e-6) == pytest.approx(2e-9)
    bent = np.arange(100) * 2e-9
    bent[50:] += 1e-10
    with pytest.raises(DataError):
        uniform_step(bent)
    with pytest.raises(DataError):
        uniform_step(np.arange(100)[::-1] * 1e-9)
