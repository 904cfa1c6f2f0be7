"""Phase-noise estimate from the impulse sensitivity function and .noise densities.

This is an estimate in the manner of Hajimiri and Lee, "A General Theory of Phase
Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, not a
periodic-noise analysis, and the command line says so in its help and on stderr.

Phase is measured from the rising mean-level crossing of the reference node, in the
ISF record and in the record of drain currents alike, so that Gamma and alpha line
up. Gamma is d(phase in rad)/d(q/q_max) for a charge q injected into the node.
"""

import math
from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError
from gazelle5.wave import crossings, mean_level


class SignError(MeasureError):
    pass


GRID = 512


@dataclass
class Isf:
    phase: np.ndarray
    gamma: np.ndarray
    q_max: float
    period: float
    order: int
    coefficients: np.ndarray
    residual: float

    def evaluate(self, theta):
        theta = np.asarray(theta, dtype=float)
        value = np.full(theta.shape, self.coefficients[0])
        for n in range(1, self.order + 1):
            value += self.coefficients[2 * n - 1] * np.cos(n * theta)
            value += self.coefficients[2 * n] * np.sin(n * theta)
        return value

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        harmonics = self.coefficients[1:]
        return float(math.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(harmonics**2)))


def grid(points=GRID):
    return 2 * np.pi * np.arange(points) / points


def find_pulses(t, current, threshold=0.05):
    """Centre time and charge of every current pulse in an injection record."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    peak = np.max(np.abs(current))
    if peak == 0:
        raise MeasureError("injection current is zero throughout")
    active = np.abs(current) > threshold * peak
    edges = np.diff(active.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] + 1
    if active[0] or active[-1]:
        raise MeasureError("an injection pulse touches the start or end of the record")

    times, charges = [], []
    for start, stop in zip(starts, stops):
        segment = slice(start, stop + 1)
        charge = np.trapezoid(current[segment], t[segment])
        weight = np.trapezoid(np.abs(current[segment]), t[segment])
        times.append(np.trapezoid(t[segment] * np.abs(current[segment]), t[segment]) / weight)
        charges.append(charge)
    return np.array(times), np.array(charges)


def phase_shifts(t, v, times, level=None, skip=3, fit=8):
    """Phase of each injection in the cycle and the phase step it leaves behind.

    Rising crossings on both sides are fitted with one common period and a time
    step at the injection. Crossings within skip cycles after an injection are left
    out while the amplitude recovers.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("injection times must be strictly increasing")
    if level is None:
        level = mean_level(t, v)
    rise = crossings(t, v, level)
    if len(rise) < 8:
        raise MeasureError(f"{len(rise)} rising crossings in the ISF record")
    period = float(np.median(np.diff(rise)))
    guard = 0.25 * period

    phase = np.empty(len(times))
    shift = np.empty(len(times))
    residual = np.empty(len(times))
    local_period = np.empty(len(times))
    index = np.arange(len(rise))
    for k, time in enumerate(times):
        lower = times[k - 1] + skip * period if k > 0 else -np.inf
        upper = times[k + 1] - guard if k + 1 < len(times) else np.inf
        before = index[(rise > lower) & (rise < time - guard)][-fit:]
        after = index[(rise > time + skip * period) & (rise < upper)][:fit]
        if len(before) < 3 or len(after) < 3:
            raise MeasureError(f"injection at {time:.4g} s has {len(before)} clean crossings before and "
                               f"{len(after)} after, 3 each needed; space the injections further apart")

        # common period, one time step
        used = np.concatenate([before, after])
        reference = before[-1]
        matrix = np.column_stack([np.ones(len(used)), used - reference, (used >= after[0]).astype(float)])
        solution, _, _, _ = np.linalg.lstsq(matrix, rise[used], rcond=None)
        origin, cycle, step = solution
        residual[k] = float(np.sqrt(np.mean((matrix @ solution - rise[used]) ** 2)))
        local_period[k] = cycle
        phase[k] = 2 * np.pi * (((time - origin) / cycle) % 1.0)
        shift[k] = -2 * np.pi * step / cycle
    return phase, shift, float(np.mean(local_period)), float(residual.max())


def fit_order(phase, max_order):
    order = min(max_order, (len(phase) - 1) // 2)
    ordered = np.sort(phase)
    largest_gap = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]])))
    while order > 1 and largest_gap > np.pi / order:
        order -= 1
    if order < 1 or largest_gap > np.pi:
        raise MeasureError(f"injection phases leave a gap of {np.degrees(largest_gap):.0f} degrees in the cycle")
    return order


def isf(t, v, times, charges, q_max, level=None, skip=3, fit=8, max_order=12, check_sign=True):
    """Impulse sensitivity function from charge injections in one transient.

    The sign check compares Gamma with the slope of the node one period before each
    injection. Charge into a node advances the phase while the node rises, so a
    negative match means the charge sign is wrong (for example a reversed source).
    """
    times = np.asarray(times, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), times.shape)
    if len(times) < 5:
        raise MeasureError(f"{len(times)} injections, at least 5 needed")
    if np.any(charges == 0):
        raise MeasureError("an injected charge is zero")
    if q_max <= 0:
        raise MeasureError("q_max must be positive")

    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    phase, shift, period, residual = phase_shifts(t, v, times, level, skip, fit)
    gamma = shift * q_max / charges

    if check_sign:
        slope = np.interp(times - period, t, np.gradient(v, t))
        if np.sum(gamma * slope) <= 0:
            raise SignError("ISF runs against the node slope; the injected charge sign looks reversed")

    order = fit_order(phase, max_order)
    columns = [np.ones(len(phase))]
    for n in range(1, order + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    coefficients, _, _, _ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)

    ordered = np.argsort(phase)
    return Isf(phase[ordered], gamma[ordered], float(q_max), period, order, coefficients, residual)


def nmf(t, v, current, level=None, cycles=4, points=GRID):
    """Noise-modulating function alpha on the phase grid: the current folded over
    the last whole cycles, normalised to its largest magnitude."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if level is None:
        level = mean_level(t, v)
    rise = crossings(t, v, level)
    if len(rise) < cycles + 1:
        raise MeasureError(f"{max(len(rise) - 1, 0)} whole cycles for alpha, {cycles} needed")
    fraction = np.arange(points) / points
    folded = np.zeros(points)
    for start, stop in zip(rise[-cycles - 1:-1], rise[-cycles:]):
        folded += np.interp(start + fraction * (stop - start), t, current)
    folded /= cycles
    peak = np.max(np.abs(folded))
    if peak == 0:
        raise MeasureError("drain current is zero over the cycle")
    return folded / peak


def density(frequency, values, at, unit):
    """Noise density in A^2/Hz at one frequency, log-log between sweep points.

    unit is "psd" for A^2/Hz (ngspice with sqrnoise) or "asd" for A/sqrt(Hz), the
    ngspice default.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if unit not in ("psd", "asd"):
        raise ValueError(f"unit must be 'psd' or 'asd', not {unit!r}")
    if np.any(values < 0):
        raise MeasureError("negative noise density")
    power = values if unit == "psd" else values**2
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:.4g} Hz lies outside the noise sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    at = min(max(at, frequency[0]), frequency[-1])
    if np.all(power > 0):
        return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(power))))
    return float(np.interp(at, frequency, power))


def split_density(total_offset, white):
    """Flicker part at the offset, from the total there and the white floor."""
    if white <= 0:
        raise MeasureError("white noise density is not positive")
    flicker = total_offset - white
    if flicker < -0.01 * white:
        raise MeasureError("density at the white frequency exceeds the density at the offset; "
                           "pick a white frequency below any rise of the noise")
    return max(flicker, 0.0)


@dataclass
class SourceNoise:
    gamma_eff_rms: float
    gamma_eff_dc: float
    corner_1f3: float
    level: float


def source_noise(shape, alpha, white, flicker, offset):
    """Single-sideband phase noise (linear, 1/Hz) that one source adds at the offset.

    white and flicker are single-sided A^2/Hz at the offset. q_max cancels here
    because Gamma/q_max is the measured phase step per coulomb.
    """
    alpha = np.asarray(alpha, dtype=float)
    gamma_eff = shape.evaluate(grid(len(alpha))) * alpha
    rms = float(np.sqrt(np.mean(gamma_eff**2)))
    dc = float(np.mean(gamma_eff))
    omega = 2 * np.pi * offset
    level = (rms**2 * white + dc**2 * flicker) / (2 * shape.q_max**2 * omega**2)
    corner_1f = offset * flicker / white
    corner_1f3 = corner_1f * (dc / rms) ** 2 if rms > 0 else 0.0
    return SourceNoise(rms, dc, corner_1f3, level)


def bias_noise(pushing, current_density, offset):
    """Phase noise (linear, 1/Hz) from bias current noise through frequency pushing."""
    return pushing**2 * current_density / (2 * offset**2)


def dbc(level):
    if level <= 0:
        raise MeasureError("phase noise level is not positive")
    return 10 * math.log10(level)
