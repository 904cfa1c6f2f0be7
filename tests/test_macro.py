import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro  # noqa: E402

from gazelle5 import MeasureError  # noqa: E402

VDD = 1.2
FREQUENCY = 5.0e9
WAKE = 40e-9          # envelope at 90% of its final value, after release
READY = 112e-9        # after release
BLOCK_CURRENTS = {"core": 6.5e-3, "buffer": 1.2e-3, "bias": 0.1e-3, "band": 2e-6, "clamp": 1e-6}


def write(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(f"{name:<16}" for name in names) + "\n"
                    + "\n".join(" ".join(f"{value: .8e}" for value in row) for row in rows) + "\n")


def out_wave(time, start, rise):
    """out swinging 0 to vdd after an exponential envelope that reaches 90% at start + rise."""
    tau = rise / np.log(10)
    envelope = np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    return VDD / 2 * (1 + envelope * np.sin(2 * np.pi * FREQUENCY * time))


@pytest.fixture
def records(tmp_path):
    step = 2e-12
    woken_time = np.arange(0, macro.WAKE_STOP + step / 2, step)
    ready = np.where(woken_time > macro.RELEASE + READY, VDD, 0.0)
    current = np.full_like(woken_time, 8.0e-3)
    write(tmp_path / "wake.txt", woken_time, {"v(out)": out_wave(woken_time, macro.RELEASE, WAKE),
                                              "v(ready)": ready, "i(vmacro)": current})
    settled_time = np.arange(0, macro.SETTLED_STOP + step / 2, step)
    columns = {"v(out)": out_wave(settled_time, 0.0, 5e-9)}
    columns |= {f"i(vs_{block})": np.full_like(settled_time, value) for block, value in BLOCK_CURRENTS.items()}
    write(tmp_path / "settled.txt", settled_time, columns)
    return tmp_path


def figures(folder):
    return dict(macro.measure(folder / "wake.txt", folder / "settled.txt", VDD))


def test_known_records(records):
    found = figures(records)
    assert found["f_out_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-4)
    assert found["f_final_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-4)
    assert found["swing_pct"] == pytest.approx(100, abs=1)
    assert found["t_wake_ns"] == pytest.approx(WAKE * 1e9, abs=0.5)
    assert found["ready_rise_ns"] == pytest.approx(READY * 1e9, abs=0.01)
    assert found["i_vdd_ma"] == pytest.approx(sum(BLOCK_CURRENTS.values()) * 1e3, rel=1e-6)
    assert found["i_core_ma"] == pytest.approx(6.5, rel=1e-6)
    assert found["i_wake_ma"] == pytest.approx(8.0, rel=1e-6)


def test_short_record_fails(records):
    text = (records / "wake.txt").read_text().splitlines()
    (records / "wake.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(macro.BenchError, match="short of"):
        figures(records)


def test_ready_that_never_rises_fails(records):
    lines = (records / "wake.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = "0"
    (records / "wake.txt").write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(macro.BenchError, match="ready does not rise"):
        figures(records)


def test_missing_record_fails(records):
    (records / "settled.txt").unlink()
    with pytest.raises((MeasureError, OSError)):
        figures(records)
