import numpy as np
import pytest

from gazelle5 import MeasureError, wave
from gazelle5.cli import main
from gazelle5.wrdata import write

F0 = 5e9


def sine(frequency=F0, cycles=40, points=100, offset=0.6, amplitude=0.5, jitter=0.0):
    period = 1 / frequency
    t = np.arange(cycles * points + 37) * period / points
    if jitter:
        t = t + jitter * period / points * np.random.default_rng(5).uniform(-0.4, 0.4, len(t))
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t)


# crossings and cycles

def test_crossing_edges():
    t, v = sine(offset=0.0, cycles=3)
    assert np.allclose(wave.crossings(t, v, 0.0, "rise")[:2], [1 / F0, 2 / F0], atol=1e-15)
    assert np.allclose(wave.crossings(t, v, 0.0, "fall")[:2], [0.5 / F0, 1.5 / F0], atol=1e-15)


def test_mean_level_ignores_partial_cycle():
    t, v = sine()
    assert wave.mean_level(t, v) == pytest.approx(0.6, abs=1e-6)


def test_cycle_frequency_and_amplitude():
    t, v = sine(jitter=1.0)
    found = wave.cycles(t, v)
    assert len(found) == 39
    assert np.allclose(found.frequency, F0, rtol=2e-4)
    assert np.allclose(found.amplitude, 1.0, rtol=2e-3)


def test_average_frequency_window():
    t1, v1 = sine(frequency=4e9, cycles=40)
    t2, v2 = sine(frequency=6e9, cycles=60)
    t = np.concatenate([t1, t1[-1] + 1e-12 + t2])
    v = np.concatenate([v1, v2])
    assert wave.average_frequency(t, v, stop=t1[-1]) == pytest.approx(4e9, rel=1e-5)
    assert wave.average_frequency(t, v, start=t1[-1] + 1e-12) == pytest.approx(6e9, rel=1e-5)


def test_too_few_cycles():
    t, v = sine(cycles=2)
    with pytest.raises(MeasureError):
        wave.average_frequency(t, v)


def test_swing_takes_smallest_cycle():
    t, v = sine(offset=0.6, amplitude=0.55)
    small = np.where(t < t[-1] / 2, 0.6 + (v - 0.6) * 0.9, v)
    for record in (small, small[::-1]):
        found = wave.cycles(t, record)
        assert wave.swing_pct(found, 1.2) == pytest.approx(100 * 0.99 / 1.2, rel=3e-3)


# duty cycle

def pulses(high_share, cycles=20, points=400):
    t = np.arange(cycles * points) / points / F0
    phase = (t * F0) % 1.0
    v = np.where(phase < high_share, 1.2, 0.0)
    return t, v


def test_duty_cycle_edges():
    t, v = pulses(0.3)
    assert wave.duty_pct(t, v, 0.6) == pytest.approx(30.0, abs=0.3)
    t, v = pulses(0.7)
    assert wave.duty_pct(t, v, 0.6) == pytest.approx(70.0, abs=0.3)


def test_duty_cycle_of_offset_sine():
    t, v = sine(offset=0.6 + 0.5 * np.sin(np.pi * 0.1), amplitude=0.5)
    assert wave.duty_pct(t, v, 0.6) == pytest.approx(60.0, abs=0.1)


def test_duty_cycle_chatter():
    t, v = pulses(0.5)
    v = v.copy()
    v[4150] = 0.0
    with pytest.raises(MeasureError, match="chatter"):
        wave.duty_pct(t, v, 0.6)


# wake-up

RELEASE = 10e-9


def wakeup(tau_amplitude, tau_frequency, stop=60e-9, points=100, die=None):
    t = np.arange(int(stop * F0 * points)) / (F0 * points)
    x = np.clip(t - RELEASE, 0, None)
    amplitude = 1.2 * (1 - np.exp(-x / tau_amplitude))
    if die is not None:
        amplitude = np.where(t > die, 0.0, amplitude)
    phase = 2 * np.pi * F0 * (x + 0.05 * tau_frequency * (1 - np.exp(-x / tau_frequency)))
    return t, 0.6 + 0.5 * amplitude * np.sin(phase)


def wake_of(t, v):
    found = wave.cycles(t, v, level=0.6)
    return wave.wake_time(found, RELEASE, t[-1], F0, 1.2)


def test_wake_limited_by_frequency():
    t, v = wakeup(5e-9, 10e-9)
    assert wake_of(t, v) == pytest.approx(10e-9 * np.log(5), abs=0.3e-9)


def test_wake_limited_by_amplitude():
    t, v = wakeup(10e-9, 3e-9)
    assert wake_of(t, v) == pytest.approx(10e-9 * np.log(10), abs=0.3e-9)


def test_wake_record_too_short():
    t, v = wakeup(5e-9, 10e-9, stop=25e-9)
    with pytest.raises(MeasureError, match="before"):
        wake_of(t, v)


def test_wake_too_few_settled_cycles():
    t, v = wakeup(5e-9, 10e-9, stop=27.5e-9)
    with pytest.raises(MeasureError, match="settled cycles"):
        wake_of(t, v)


def test_wake_oscillation_stops():
    t, v = wakeup(5e-9, 10e-9, die=50e-9)
    with pytest.raises(MeasureError, match="stopped"):
        wake_of(t, v)


def test_wake_cli(tmp_path, capsys):
    t, v = wakeup(5e-9, 10e-9)
    write(tmp_path / "wake.dat", "time", t, {"v(out)": v}, digits=10)
    settled_t, settled_v = sine(frequency=F0, cycles=60, offset=0.6, amplitude=0.6)
    write(tmp_path / "settled.dat", "time", settled_t, {"v(out)": settled_v}, digits=10)
    assert main(["wake", str(tmp_path / "wake.dat"), "--vector", "v(out)", "--release", str(RELEASE),
                 "--final", str(tmp_path / "settled.dat")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_wake_ns"]) == pytest.approx(10 * np.log(5), abs=0.3)
    assert float(figures["f_final_ghz"]) == pytest.approx(5.0, rel=1e-5)
    assert float(figures["a_final_v"]) == pytest.approx(1.2, rel=1e-3)


def test_wave_and_duty_cli(tmp_path, capsys):
    t, v = sine(offset=0.6, amplitude=0.55)
    write(tmp_path / "out.dat", "time", t, {"v(out)": v}, digits=10)
    assert main(["wave", str(tmp_path / "out.dat"), "--vector", "v(out)", "--vdd", "1.2"]) == 0
    assert main(["duty", str(tmp_path / "out.dat"), "--vector", "v(out)", "--vdd", "1.2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_out_ghz"]) == pytest.approx(5.0, rel=1e-6)
    assert float(figures["swing_pct"]) == pytest.approx(100 * 1.1 / 1.2, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=0.1)
    assert main(["wave", str(tmp_path / "out.dat"), "--vector", "v(in)"]) == 1
