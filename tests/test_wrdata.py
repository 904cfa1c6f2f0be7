from pathlib import Path

import numpy as np
import pytest

from gazelle5 import wrdata

CASES = Path(__file__).parent / "cases"


def test_complex_columns_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.dat")
    assert table.names == ["frequency", "v(out)", "i(v1)"]
    f = table.scale
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
    assert np.allclose(table.complex("v(out)"), expected, rtol=1e-6, atol=1e-9)
    assert np.allclose(table.complex("i(v1)"), -(1 - expected) / 1e3, rtol=1e-6, atol=1e-12)


def test_real_columns_from_ngspice():
    table = wrdata.read(CASES / "rc_tran.dat")
    assert table.names == ["time", "v(out)", "v(in)"]
    assert len(table) == 59
    t = table.scale
    assert np.allclose(table.real("v(in)"), np.sin(2 * np.pi * 2e9 * t), atol=1e-6)


def test_names_ignore_case():
    table = wrdata.read(CASES / "rc_tran.dat")
    assert np.array_equal(table.get("V(OUT)"), table.get("v(out)"))
    assert "V(in)" in table


def test_missing_column():
    table = wrdata.read(CASES / "rc_tran.dat")
    with pytest.raises(wrdata.DataError, match=r"no vector 'v\(d\)'.*v\(out\)"):
        table.get("v(d)")


def test_real_and_complex_kept_apart():
    with pytest.raises(wrdata.DataError):
        wrdata.read(CASES / "rc_ac.dat").real("v(out)")
    with pytest.raises(wrdata.DataError):
        wrdata.read(CASES / "rc_tran.dat").complex("v(out)")


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "line 4 is not numeric"),
    ("short.dat", "line 4 has 1 fields"),
    ("nan.dat", "NaN"),
    ("noheader.dat", "header"),
    ("absent.dat", "cannot read"),
])
def test_bad_files(name, message):
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.read(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(out)\n", "0 data rows"),
    ("time v(out)\n0 1\n", "1 data rows"),
    ("time v(out)\n0 1\n2e-12 1\n1e-12 1\n", "not strictly increasing"),
    ("time v(out)\n0 1\n1e-12 inf\n", "infinite"),
])
def test_bad_text(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.read(path)


def test_repeated_times_merged(tmp_path):
    # three rows at one printed time, as in the macro bench's record at slow
    path = tmp_path / "wake.dat"
    path.write_text("time v(out)\n1.41848e-07 0.0129\n1.4185e-07 0.01055\n1.4185e-07 0.01054\n"
                    "1.4185e-07 0.01053\n1.41852e-07 0.0082\n")
    table = wrdata.read(path)
    assert list(table.scale) == [1.41848e-07, 1.4185e-07, 1.41852e-07]
    assert list(table.get("v(out)")) == [0.0129, 0.01053, 0.0082]


def test_write_round_trip(tmp_path):
    f = np.array([1e9, 2e9, 3e9])
    y = np.array([1 + 2j, -3 + 0.5j, 0.25 - 1j]) * 1e-3
    g = np.array([0.5, 0.25, 0.125])
    wrdata.write(tmp_path / "y.dat", "frequency", f, {"y": y, "g": g})
    table = wrdata.read(tmp_path / "y.dat")
    assert table.names == ["frequency", "y", "g"]
    assert np.allclose(table.complex("y"), y, rtol=1e-8)
    assert np.allclose(table.real("g"), g, rtol=1e-8)
