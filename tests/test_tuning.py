import numpy as np
import pytest

from gazelle5 import MeasureError, tuning
from gazelle5.cli import main
from gazelle5.wrdata import write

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
    assert figures == {"low_ghz": "4.7", "high_ghz": "5.3", "gap_mhz": "60", "bands": "3",
                       "overlap_min_pct": f"{100 * (5.08 - 5.14) / 5.14:.6g}"}

    assert main(["tuning", "--band", "0", "4.7e9", "5.3e9", "--band", "1", "5.0e9", "5.1e9"]) == 0
    assert "gap_mhz = 0\n" in capsys.readouterr().out


def test_cli_missing_tune_end(tmp_path, capsys):
    table = tmp_path / "tuning.dat"
    table.write_text("band tune frequency\n0 0.2 4.7e9\n0 0.6 4.8e9\n1 0.2 4.9e9\n1 1.0 5.3e9\n")
    assert main(["tuning", str(table)]) == 1
    assert "no point at tune 1.0" in capsys.readouterr().err


# band and tune search

def vco(shift=0.0):
    """Band code 0 highest, about 190 MHz apart, each rising by 250 to 330 MHz/V over tune."""
    def frequency(band, tune):
        return 5.2e9 + shift - 190e6 * band + 330e6 * (tune - 0.6) - 50e6 * (tune - 0.6) ** 2
    return frequency


def search(model, **options):
    names = []

    def measure(name, band, tune):
        names.append((name, band, round(tune, 4)))
        return model(band, tune)

    return tuning.find(measure, 5.0e9, **options), names


@pytest.mark.parametrize("shift", [0.0, -150e6, 170e6, 250e6, 330e6, -300e6])
def test_search_lands_within_tolerance(shift):
    setting, names = search(vco(shift))
    assert setting.frequency == pytest.approx(5.0e9, rel=0.005)
    assert setting.frequency == pytest.approx(vco(shift)(setting.band, setting.tune), abs=0.2e6)
    assert setting.k_vco == pytest.approx(330e6 - 100e6 * (setting.tune - 0.6), rel=1e-3)
    assert 0.2 <= setting.tune <= 1.0
    assert len(names) <= 4 + 2 * 2


def test_search_moves_band_the_right_way():
    setting, _ = search(vco(250e6))
    assert setting.band == 2
    setting, _ = search(vco(330e6))
    assert setting.band == 3
    setting, _ = search(vco(-300e6))
    assert setting.band == 0


def test_secant_uses_the_latest_band():
    trials = [tuning.Trial(1, 0.6, 5.1e9), tuning.Trial(2, 0.6, 4.9e9), tuning.Trial(2, 0.8, 4.96e9)]
    band, tune = tuning.aim(trials, 5.0e9, 300e6, 190e6)
    assert band == 2
    assert tune == pytest.approx(0.8 + 40e6 / 300e6)
    band, tune = tuning.aim(list(reversed(trials[1:])), 5.0e9, 300e6, 190e6)
    assert (band, tune) == (2, pytest.approx(0.6 + 100e6 / 300e6))


def test_band_step_direction():
    assert tuning.aim([tuning.Trial(1, 0.6, 4.7e9)], 5.0e9, 300e6, 190e6) == (0, pytest.approx(1.6 - 190 / 300))
    assert tuning.aim([tuning.Trial(1, 0.6, 5.3e9)], 5.0e9, 300e6, 190e6) == (2, pytest.approx(-0.4 + 190 / 300))
    assert tuning.aim([tuning.Trial(3, 0.6, 5.3e9)], 5.0e9, 300e6, 190e6) == (3, 0.2)


def test_out_of_reach_fails():
    with pytest.raises(MeasureError, match="out of reach"):
        search(vco(-700e6))
    with pytest.raises(MeasureError):
        search(lambda band, tune: 5.0e9 + 200e6 * (0.5 - tune))
    with pytest.raises(MeasureError):
        tuning.aim([], 5.0e9, 300e6, 190e6)


def test_missed_pair_fails_after_its_count():
    def stubborn(name, band, tune):
        return {"search": 5.0e9, "tune_low": 4.9e9, "tune_high": 4.92e9}[name.rstrip("0123456789")]

    runs = []
    with pytest.raises(MeasureError, match="no setting within"):
        tuning.find(lambda *args: runs.append(args) or stubborn(*args), 5.0e9, pairs=2)
    assert [name for name, _, _ in runs] == ["search1", "tune_low1", "tune_high1", "tune_low2", "tune_high2"]


# settled transient records

RECORDS = {("0", 0.2): (5.10e9, 0.70), ("0", 1.0): (5.40e9, 0.80), ("1", 0.2): (4.91e9, 0.75),
           ("1", 1.0): (5.17e9, 0.82)}


def record(path, frequency, peak_to_peak, stop=24e-9, drift=0.0, grow=0.0):
    t = np.arange(0, stop, 2e-12)
    phase = 2 * np.pi * (frequency * t + 0.5 * drift / stop * t**2)
    v = 0.43 + 0.5 * peak_to_peak * (1 + grow * t / stop) * np.sin(phase)
    write(path, "time", t, {"v(g)": v})
    return path


def record_arguments(folder, records, changes=None):
    arguments = []
    for (code, tune), (frequency, amplitude) in records.items():
        options = (changes or {}).get((code, tune), {})
        path = record(folder / f"g_b{code}_t{tune}.txt", frequency, amplitude, **options)
        arguments += ["--record", code, str(tune), str(path)]
    return arguments


def test_cli_records(tmp_path, capsys):
    for order in (RECORDS, dict(reversed(list(RECORDS.items())))):
        assert main(["tuning", *record_arguments(tmp_path, order)]) == 0
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
        assert figures["low_ghz"] == pytest.approx(4.91, abs=2e-4)
        assert figures["high_ghz"] == pytest.approx(5.40, abs=2e-4)
        assert figures["f_b1_t1p0_ghz"] == pytest.approx(5.17, abs=2e-4)
        assert figures["g_amp_b0_t0p2_v"] == pytest.approx(0.70, rel=5e-3)
        assert figures["g_amp_min_v"] == pytest.approx(0.70, rel=5e-3)
        assert figures["overlap_min_pct"] == pytest.approx(100 * (5.17 - 5.10) / 5.10, abs=0.01)
        assert figures["settle_drift_mhz"] < 0.1


def test_cli_record_that_does_not_oscillate(tmp_path, capsys):
    arguments = record_arguments(tmp_path, RECORDS)
    dead = tmp_path / "g_b1_t0.2.txt"
    t = np.arange(0, 24e-9, 2e-12)
    write(dead, "time", t, {"v(g)": 0.43 + 1e-4 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * 5.1e9 * t)})
    assert main(["tuning", *arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "g_b1_t0.2.txt" in captured.err


@pytest.mark.parametrize("change", [{"drift": 10e6}, {"drift": -10e6}, {"grow": 0.2}])
def test_cli_unsettled_record_fails(tmp_path, capsys, change):
    arguments = record_arguments(tmp_path, RECORDS, {("1", 1.0): change})
    assert main(["tuning", *arguments]) == 1
    assert capsys.readouterr().out == ""


def test_cli_missing_or_garbled_record(tmp_path, capsys):
    arguments = record_arguments(tmp_path, RECORDS)
    (tmp_path / "g_b0_t1.0.txt").unlink()
    assert main(["tuning", *arguments]) == 1
    assert "cannot read" in capsys.readouterr().err

    arguments = record_arguments(tmp_path, RECORDS)
    (tmp_path / "g_b0_t1.0.txt").write_text("time v(g)\n0 0.4\n1e-12 oops\n")
    assert main(["tuning", *arguments]) == 1

    arguments = record_arguments(tmp_path, {key: value for key, value in RECORDS.items() if key != ("1", 0.2)})
    assert main(["tuning", *arguments]) == 1
    assert "band 1 has no record at tune 0.2" in capsys.readouterr().err
