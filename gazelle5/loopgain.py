"""Loop gain by Middlebrook's double injection.

With T_v = -v_y/v_x and T_i = -i_y/i_x taken at one break point, both voltages and
both currents in the same direction around the loop, the return ratio is
T = (T_v T_i - 1)/(T_v + T_i + 2). T is a negative-feedback return ratio, so the
oscillator loop gain is -T and it has zero phase where T is real and negative.
"""

from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError


@dataclass
class LoopGain:
    frequency: float
    gain: float


def return_ratio(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def zero_phase(f, loop, fmin=None, fmax=None):
    """Largest |loop| where the phase of loop crosses zero, by linear interpolation."""
    f = np.asarray(f, dtype=float)
    imag = loop.imag
    before, after = imag[:-1], imag[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    fraction = before[index] / (before[index] - after[index])
    frequency = f[index] + fraction * (f[index + 1] - f[index])
    value = loop[index] + fraction * (loop[index + 1] - loop[index])

    keep = value.real > 0
    if fmin is not None:
        keep &= frequency >= fmin
    if fmax is not None:
        keep &= frequency <= fmax
    if not np.any(keep):
        raise MeasureError("loop gain phase never crosses zero in the sweep")
    frequency, value = frequency[keep], value[keep]
    pick = int(np.argmax(np.abs(value)))
    return LoopGain(float(frequency[pick]), float(abs(value[pick])))


def measure(f_voltage, vx, vy, f_current, ix, iy, fmin=None, fmax=None):
    if len(f_voltage) != len(f_current) or not np.allclose(f_voltage, f_current, rtol=1e-9, atol=0):
        raise MeasureError("voltage and current injection runs use different frequency points")
    if np.any(vx == 0) or np.any(ix == 0):
        raise MeasureError("injection side v_x or i_x is zero at some frequency")
    tv = -vy / vx
    ti = -iy / ix
    return zero_phase(f_voltage, -return_ratio(tv, ti), fmin, fmax)


def worst(results):
    """Index and result of the smallest loop gain."""
    if not results:
        raise MeasureError("no loop gain runs")
    index = min(range(len(results)), key=lambda number: results[number].gain)
    return index, results[index]
