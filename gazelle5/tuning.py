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
