"""Band coverage of the tuning range."""

from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError


@dataclass
class Coverage:
    low: float
    high: float
    gap: float
    gap_start: float
    gap_stop: float


def coverage(bands, target_low=4.75e9, target_high=5.25e9):
    """Reach of the band codes and the widest uncovered stretch of the target range.

    bands maps a band code to its frequencies at the tune points. Tuning is
    continuous, so a band reaches everything between its lowest and highest point.
    """
    if not bands:
        raise MeasureError("no band codes")
    spans = []
    for code, points in bands.items():
        points = np.asarray(points, dtype=float)
        if len(points) < 2:
            raise MeasureError(f"band {code} has {len(points)} tune point, at least 2 needed")
        if not np.all(np.isfinite(points)) or np.any(points <= 0):
            raise MeasureError(f"band {code} has a frequency that is not a positive number")
        spans.append((points.min(), points.max()))

    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)

    # sweep the target range in frequency order
    gap, gap_start, gap_stop = 0.0, target_low, target_low
    reached = target_low
    for span_low, span_high in sorted(spans):
        if span_high < target_low or span_low > target_high:
            continue
        if span_low > reached and span_low - reached > gap:
            gap, gap_start, gap_stop = span_low - reached, reached, span_low
        reached = max(reached, span_high)
    if reached < target_high and target_high - reached > gap:
        gap, gap_start, gap_stop = target_high - reached, reached, target_high
    return Coverage(low, high, gap, gap_start, gap_stop)


@dataclass
class Trial:
    band: int
    tune: float
    frequency: float


def aim(trials, target, slope, band_step, tune_range=(0.2, 1.0), bands=4):
    """Band code and tune expected to give target, from the trials so far.

    Frequency rises with tune and falls as the band code rises. We step from the
    latest trial along the secant through the two latest trials of its band, or along
    slope (Hz/V) while that band has one. A tune beyond either end moves one band code,
    taking band_step (Hz) as the step between neighbouring codes.
    """
    if not trials:
        raise MeasureError("no trial to start from")
    if slope <= 0 or band_step <= 0:
        raise MeasureError("slope and band step must be positive")
    latest = trials[-1]
    same = [trial for trial in trials if trial.band == latest.band]
    gradient = slope
    if len(same) >= 2 and abs(same[-1].tune - same[-2].tune) > 1e-6:
        secant = (same[-1].frequency - same[-2].frequency) / (same[-1].tune - same[-2].tune)
        if secant > 0:
            gradient = secant

    low, high = tune_range
    band = latest.band
    tune = latest.tune + (target - latest.frequency) / gradient
    if tune > high and band > 0:
        band -= 1
        tune -= band_step / slope
    elif tune < low and band < bands - 1:
        band += 1
        tune += band_step / slope
    return band, float(np.clip(tune, low, high))


def next_setting(trials, target, slope, band_step, tune_range=(0.2, 1.0), bands=4):
    """The setting to try next. One that was tried already means the target is out of reach."""
    band, tune = aim(trials, target, slope, band_step, tune_range, bands)
    latest = trials[-1]
    if any(trial.band == band and abs(trial.tune - tune) < 1e-3 for trial in trials):
        raise MeasureError(f"{target / 1e9:.4g} GHz is out of reach: band {band} at tune {tune:.3f} V was tried "
                           f"already, and the latest trial gave {latest.frequency / 1e9:.4g} GHz")
    return band, tune


@dataclass
class Setting:
    band: int
    tune: float
    frequency: float
    k_vco: float


def find(measure, target, start=(1, 0.6), tolerance=0.005, close=0.002, slope=300e6, band_step=190e6,
         tune_range=(0.2, 1.0), step=0.05, search_runs=4, pairs=2, bands=4):
    """Band code and tune within tolerance of target, and K_vco there.

    measure(name, band, tune) runs one settled record and returns its frequency.
    Single runs step by secant until one is within close of target, for at most
    search_runs. A pair of runs step either side of the aimed tune then gives the
    frequency there as their mean and K_vco as their slope. A pair that misses
    tolerance is moved along its own slope, for at most pairs pairs in all.
    """
    trials = []
    band, tune = start
    for number in range(1, search_runs + 1):
        frequency = measure(f"search{number}", band, tune)
        trials.append(Trial(band, tune, frequency))
        if abs(frequency / target - 1) <= close or number == search_runs:
            break
        band, tune = next_setting(trials, target, slope, band_step, tune_range, bands)

    band, centre = aim(trials, target, slope, band_step, tune_range, bands)
    low_end, high_end = tune_range
    for number in range(1, pairs + 1):
        low = min(max(centre - step, low_end), high_end - 2 * step)
        high = low + 2 * step
        tune = 0.5 * (low + high)
        below = measure(f"tune_low{number}", band, low)
        above = measure(f"tune_high{number}", band, high)
        frequency = 0.5 * (below + above)
        k_vco = (above - below) / (high - low)
        if abs(frequency / target - 1) <= tolerance:
            return Setting(band, tune, frequency, k_vco)
        if k_vco <= 0:
            raise MeasureError(f"band {band}: frequency does not rise with tune near {tune:.3f} V")
        centre = tune + (target - frequency) / k_vco
    raise MeasureError(f"no setting within {100 * tolerance:g}% of {target / 1e9:g} GHz: band {band} at tune "
                       f"{tune:.3f} V gave {frequency / 1e9:.5g} GHz")


def overlap(bands):
    """Smallest overlap of bands that are neighbours in frequency, in % of the upper
    band's lowest frequency. A negative figure is a gap between them."""
    spans = sorted((min(points), max(points)) for points in bands.values())
    if len(spans) < 2:
        raise MeasureError("overlap needs at least two bands")
    return min(100.0 * (lower[1] - upper[0]) / upper[0] for lower, upper in zip(spans, spans[1:]))
