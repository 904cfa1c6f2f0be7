import numpy as np
import pytest

from gazelle5 import MeasureError, wave

F0 = 5e9
POINTS = 100


def chirp(frequencies, amplitudes=None, offset=0.43, tail=0):
    """Sine whose frequency and amplitude are set cycle by cycle, ending half a cycle
    into one more cycle, then tail flat samples."""
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.full(len(frequencies), 0.4) if amplitudes is None else np.asarray(amplitudes, dtype=float)
    frequencies = np.append(frequencies, frequencies[-1])
    amplitudes = np.append(amplitudes, amplitudes[-1])
    t, v, now = [], [], 0.0
    for number, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)):
        step = np.arange(POINTS // 2 if number == len(frequencies) - 1 else POINTS) / POINTS
        t.append(now + step / frequency)
        v.append(offset + amplitude * np.sin(2 * np.pi * step))
        now += 1 / frequency
    t = np.concatenate(t)
    t = np.concatenate([t, t[-1] + np.arange(1, tail + 1) / (frequencies[-1] * POINTS)])
    v = np.concatenate(v + [np.full(tail, offset)])
    return t, v


def test_frequency_and_peak_to_peak():
    t, v = chirp(np.full(60, F0))
    result = wave.settled(t, v)
    assert result.frequency == pytest.approx(F0, rel=1e-6)
    assert result.amplitude == pytest.approx(0.8, rel=2e-3)
    assert result.cycles == 40


def test_takes_the_end_of_the_record():
    t, v = chirp(np.concatenate([np.full(30, 4.5e9), np.full(45, F0)]), np.concatenate([np.full(30, 0.1), np.full(45, 0.4)]))
    result = wave.settled(t, v)
    assert result.frequency == pytest.approx(F0, rel=1e-6)
    assert result.amplitude == pytest.approx(0.8, rel=2e-3)


def test_drift_sign_and_bound():
    rising = np.concatenate([np.full(30, F0), np.full(20, F0 + 0.6e6)])
    result = wave.settled(*chirp(rising))
    assert result.drift == pytest.approx(0.6e6, rel=0.02)
    falling = np.concatenate([np.full(30, F0), np.full(20, F0 - 0.6e6)])
    assert wave.settled(*chirp(falling)).drift == pytest.approx(-0.6e6, rel=0.02)

    for step in (1.5e6, -1.5e6):
        with pytest.raises(MeasureError, match="run longer"):
            wave.settled(*chirp(np.concatenate([np.full(30, F0), np.full(20, F0 + step)])))
    assert wave.settled(*chirp(np.concatenate([np.full(30, F0), np.full(20, F0 + 1.5e6)])), max_drift=2e6)


def test_growing_amplitude_fails():
    amplitudes = np.concatenate([np.full(30, 0.4), np.full(20, 0.42)])
    with pytest.raises(MeasureError, match="amplitude"):
        wave.settled(*chirp(np.full(50, F0), amplitudes))


def test_no_oscillation_fails():
    t = np.linspace(0, 24e-9, 12001)
    ringing = 0.43 + 1e-6 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        wave.settled(t, ringing)
    with pytest.raises(MeasureError, match="below"):
        wave.settled(*chirp(np.full(50, F0), np.full(50, 0.01)))


def test_stopped_oscillation_fails():
    with pytest.raises(MeasureError, match="stopped"):
        wave.settled(*chirp(np.full(60, F0), tail=5 * POINTS))


def test_too_few_cycles_fails():
    with pytest.raises(MeasureError, match="needs 40"):
        wave.settled(*chirp(np.full(30, F0)))
    with pytest.raises(MeasureError):
        wave.settled([0.0, 1.0], [0.0, 1.0])
