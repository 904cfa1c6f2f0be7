import pytest

from gazelle5 import MeasureError, tuning
from gazelle5.cli import main

BANDS = {
    "0": [4.70e9, 4.90e9],
    "1": [4.94e9, 5.08e9],
    "2": [5.14e9, 5.30e9],
}


def reverse(bands):
    return dict(reversed(list(bands.items())))


def test_reach_in_both_orders():
    for bands in (BANDS, reverse(BANDS)):
        result = tuning.coverage(bands)
        assert result.low == 4.70e9
        assert result.high == 5.30e9


def test_widest_gap_in_both_orders():
    for bands in (BANDS, reverse(BANDS)):
        result = tuning.coverage(bands)
        assert result.gap == pytest.approx(60e6)
        assert (result.gap_start, result.gap_stop) == (pytest.approx(5.08e9), pytest.approx(5.14e9))
    wider_first = {"0": [4.70e9, 4.86e9], "1": [4.94e9, 5.08e9], "2": [5.14e9, 5.30e9]}
    assert tuning.coverage(wider_first).gap == pytest.approx(80e6)


def test_covered():
    bands = {"0": [4.70e9, 4.95e9], "1": [4.95e9, 5.12e9], "2": [5.10e9, 5.30e9], "3": [4.80e9, 5.00e9]}
    assert tuning.coverage(bands).gap == 0


def test_gaps_at_the_ends():
    assert tuning.coverage({"0": [4.80e9, 5.30e9]}).gap == pytest.approx(50e6)
    assert tuning.coverage({"0": [4.70e9, 5.15e9]}).gap == pytest.approx(100e6)


def test_band_outside_target():
    result = tuning.coverage({"0": [4.2e9, 4.6e9], "1": [4.9e9, 5.3e9]})
    assert result.low == 4.2e9
    assert result.gap == pytest.approx(150e6)


def test_more_tune_points():
    result = tuning.coverage({"0": [4.9e9, 4.7e9, 4.8e9], "1": [5.3e9, 4.9e9, 5.0e9, 5.1e9]})
    assert (result.low, result.high, result.gap) == (4.7e9, 5.3e9, 0)


def test_bad_bands():
    with pytest.raises(MeasureError):
        tuning.coverage({})
    with pytest.raises(MeasureError):
        tuning.coverage({"0": [5e9]})


def test_cli_table(tmp_path, capsys):
    table = tmp_path / "tuning.dat"
    rows = [(code, tune, frequency) for code, points in BANDS.items() for tune, frequency in zip((1.0, 0.2), points)]
    table.write_text("band tune frequency\n" + "".join(f"{c} {t} {f:.6e}\n" for c, t, f in rows))
    assert main(["tuning", str(table)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"low_ghz": "4.7", "high_ghz": "5.3", "gap_mhz": "60", "bands": "3"}

    assert main(["tuning", "--band", "0", "4.7e9", "5.3e9", "--band", "1", "5.0e9", "5.1e9"]) == 0
    assert "gap_mhz = 0\n" in capsys.readouterr().out


def test_cli_missing_tune_end(tmp_path, capsys):
    table = tmp_path / "tuning.dat"
    table.write_text("band tune frequency\n0 0.2 4.7e9\n0 0.6 4.8e9\n1 0.2 4.9e9\n1 1.0 5.3e9\n")
    assert main(["tuning", str(table)]) == 1
    assert "no point at tune 1.0" in capsys.readouterr().err
