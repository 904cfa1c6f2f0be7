"""Frequency, amplitude, duty cycle and wake-up time from transient waveforms."""

from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError


def crossings(x, y, level=0.0, edge="rise"):
    """Where y crosses level, by linear interpolation between samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    below = y[:-1] < level
    if edge == "rise":
        index = np.nonzero(below & (y[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero(~below & (y[1:] < level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def window(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = np.ones(len(t), dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"window {start} to {stop} holds fewer than 3 samples")
    return t[keep], v[keep]


def mean_level(t, v):
    """Mean of v over whole cycles.

    A plain mean over a record that ends mid-cycle is biased by the partial cycle,
    so we take the mean once, find the whole cycles and average again over them.
    """
    level = float(np.mean(v))
    rise = crossings(t, v, level)
    if len(rise) < 2:
        return level
    inside = (t > rise[0]) & (t < rise[-1])
    times = np.concatenate([[rise[0]], t[inside], [rise[-1]]])
    values = np.concatenate([[level], v[inside], [level]])
    return float(np.trapezoid(values, times) / (rise[-1] - rise[0]))


@dataclass
class Cycles:
    """Whole cycles between neighbouring rising crossings of one level."""

    start: np.ndarray
    stop: np.ndarray
    amplitude: np.ndarray
    level: float

    @property
    def frequency(self):
        return 1.0 / (self.stop - self.start)

    def __len__(self):
        return len(self.start)


def cycles(t, v, level=None, start=None, stop=None):
    t, v = window(t, v, start, stop)
    if level is None:
        level = mean_level(t, v)
    rise = crossings(t, v, level)
    if len(rise) < 2:
        return Cycles(np.array([]), np.array([]), np.array([]), level)

    # peak-to-peak per cycle
    first = np.searchsorted(t, rise[:-1], side="left")
    last = np.searchsorted(t, rise[1:], side="right")
    amplitude = np.empty(len(rise) - 1)
    for index, (low, high) in enumerate(zip(first, last)):
        segment = v[low:high]
        amplitude[index] = max(segment.max(), level) - min(segment.min(), level)
    return Cycles(rise[:-1], rise[1:], amplitude, level)


def average_frequency(t, v, start=None, stop=None, level=None, min_cycles=3):
    found = cycles(t, v, level, start, stop)
    if len(found) < min_cycles:
        raise MeasureError(f"{len(found)} whole cycles in the window, at least {min_cycles} needed")
    return len(found) / (found.stop[-1] - found.start[0])


def swing_pct(found, vdd):
    """Smallest peak-to-peak swing of the cycles, in % of vdd."""
    if len(found) == 0:
        raise MeasureError("no whole cycle to take a swing from")
    return 100.0 * float(found.amplitude.min()) / vdd


def duty_pct(t, v, threshold, start=None, stop=None, min_cycles=3):
    """High time over period at threshold, over whole cycles from one rising edge to another."""
    t, v = window(t, v, start, stop)
    rise = crossings(t, v, threshold, "rise")
    fall = crossings(t, v, threshold, "fall")
    if len(rise) - 1 < min_cycles:
        raise MeasureError(f"{max(len(rise) - 1, 0)} whole cycles at {threshold} V, at least {min_cycles} needed")

    # a glitch shows up as a short cycle
    period = np.diff(rise)
    if np.any(np.abs(period / np.median(period) - 1) > 0.2):
        raise MeasureError("cycle lengths vary by more than 20%; the waveform chatters around the threshold")
    high = fall[np.searchsorted(fall, rise[:-1])] - rise[:-1]
    return 100.0 * float(high.sum() / (rise[-1] - rise[0]))


def wake_time(found, release, end, f_final, a_final, freq_tol=0.01, amp_frac=0.9, min_settled=10):
    """Time from release until every later cycle is on frequency and at amplitude.

    f_final and a_final must come from a separate, settled run. The bias filter
    settles over microseconds, so the end of a short record still drifts and would
    make a poor reference.
    """
    if f_final <= 0 or a_final <= 0:
        raise MeasureError("final frequency and amplitude must be positive")
    after = found.start >= release
    if not np.any(after):
        raise MeasureError("no whole cycle after the release")
    start = found.start[after]
    frequency = found.frequency[after]
    amplitude = found.amplitude[after]

    # oscillation must still run at the end
    if end - found.stop[-1] > 2.0 / f_final:
        raise MeasureError(f"last cycle ends at {found.stop[-1]:.4g} s, record runs to {end:.4g} s; oscillation stopped")

    good = (np.abs(frequency / f_final - 1.0) <= freq_tol) & (amplitude >= amp_frac * a_final)
    if not good[-1]:
        raise MeasureError("record ends before frequency and amplitude have settled")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    settled = len(good) - first
    if settled < min_settled:
        raise MeasureError(f"only {settled} settled cycles at the end of the record, {min_settled} needed")
    return float(start[first] - release)


@dataclass
class Settled:
    """Frequency and peak-to-peak amplitude over the last whole cycles of a record."""

    frequency: float
    first: float
    second: float
    amplitude: float
    amplitude_first: float
    amplitude_second: float
    cycles: int

    @property
    def drift(self):
        return self.second - self.first


def settled(t, v, half_cycles=20, max_drift=1e6, max_amplitude_change=0.02, min_amplitude=0.05, level=None):
    """Settled frequency and amplitude from the last 2 half_cycles whole cycles.

    The window is split into two halves of half_cycles each. It fails when their
    frequencies differ by more than max_drift (Hz), their mean amplitudes by more
    than max_amplitude_change (a fraction), when the amplitude is below min_amplitude
    (V), or when the record runs on for more than two periods after its last cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 3 or len(t) != len(v):
        raise MeasureError("record is too short or its columns differ in length")

    # level from the back half, so the start-up does not pull it
    if level is None:
        level = mean_level(*window(t, v, 0.5 * (t[0] + t[-1]), None))
    found = cycles(t, v, level)
    count = 2 * half_cycles
    if len(found) < count:
        raise MeasureError(f"{len(found)} whole cycles in the record, the settled window needs {count}")
    start, stop, amplitude = found.start[-count:], found.stop[-count:], found.amplitude[-count:]
    if t[-1] - stop[-1] > 2 * (stop[-1] - start[0]) / count:
        raise MeasureError(f"last whole cycle ends at {stop[-1]:.4g} s, the record at {t[-1]:.4g} s; the oscillation stopped")

    first = half_cycles / (stop[half_cycles - 1] - start[0])
    second = half_cycles / (stop[-1] - start[half_cycles])
    result = Settled(count / (stop[-1] - start[0]), first, second, float(amplitude.mean()),
                     float(amplitude[:half_cycles].mean()), float(amplitude[half_cycles:].mean()), count)
    if result.amplitude < min_amplitude:
        raise MeasureError(f"peak-to-peak amplitude {result.amplitude:.3g} V is below {min_amplitude:g} V; no oscillation")
    if abs(result.drift) > max_drift:
        raise MeasureError(f"frequency of the two halves of the settled window differs by {result.drift / 1e6:.3g} MHz, "
                           f"at most {max_drift / 1e6:g} MHz allowed; run longer")
    change = abs(result.amplitude_second / result.amplitude_first - 1)
    if change > max_amplitude_change:
        raise MeasureError(f"amplitude of the two halves of the settled window differs by {100 * change:.3g}%, "
                           f"at most {100 * max_amplitude_change:g}% allowed")
    return result


def average(t, v, start, stop):
    """Time average of v from start to stop, which the record must span."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if start >= stop:
        raise MeasureError(f"averaging window {start:.4g} to {stop:.4g} s is empty")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"record spans {t[0]:.4g} to {t[-1]:.4g} s, short of the window {start:.4g} to {stop:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


@dataclass
class Edges:
    """Mean 20 to 80% rise and fall times of a clock, between its mean low and high levels."""

    rise: float
    fall: float
    low: float
    high: float
    count: int


def edges(t, v, start=None, stop=None, low_fraction=0.2, high_fraction=0.8, min_cycles=3):
    """Rise and fall times from low_fraction to high_fraction of the swing.

    The levels are the mean of the cycles' minima and maxima, so an overshoot past
    the rails counts in the swing. Each edge is found about its mid-level crossing,
    from the last crossing of the near level before it to the first of the far level
    after it.
    """
    t, v = window(t, v, start, stop)
    found = cycles(t, v)
    if len(found) < min_cycles:
        raise MeasureError(f"{len(found)} whole cycles in the window, at least {min_cycles} needed")
    first = np.searchsorted(t, found.start, side="left")
    last = np.searchsorted(t, found.stop, side="right")
    low = float(np.mean([v[a:b].min() for a, b in zip(first, last)]))
    high = float(np.mean([v[a:b].max() for a, b in zip(first, last)]))
    if high - low <= 0:
        raise MeasureError("the clock has no swing")
    near = low + low_fraction * (high - low)
    far = low + high_fraction * (high - low)
    middle = 0.5 * (low + high)

    def times(edge, begin_level, end_level):
        centres = crossings(t, v, middle, edge)
        begins = crossings(t, v, begin_level, edge)
        ends = crossings(t, v, end_level, edge)
        result = []
        for centre in centres:
            before = begins[begins <= centre]
            after = ends[ends >= centre]
            if len(before) and len(after):
                result.append(after[0] - before[-1])
        if len(result) < min_cycles:
            raise MeasureError(f"{len(result)} whole {edge} edges in the window, at least {min_cycles} needed")
        return float(np.mean(result)), len(result)

    rise, count = times("rise", near, far)
    fall, _ = times("fall", far, near)
    return Edges(rise, fall, low, high, count)
