"""One-port view of the complementary Colpitts core.

The equations are those of Cha and Lee, "A Complementary Colpitts Oscillator in
CMOS Technology", IEEE Transactions on Microwave Theory and Techniques: the core
conductance (1), its real part (4) and the oscillation frequency (6).
"""

from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError
from gazelle5.wave import crossings


@dataclass
class OnePort:
    f_peak: float
    g_peak: float
    f_sr: float
    f_osc: float
    g_osc: float

    @property
    def peak_ratio(self):
        return self.f_peak / self.f_sr

    @property
    def osc_ratio(self):
        return self.f_osc / self.f_peak


def conductance_peak(f, y_core):
    """Frequency and value of the most negative Re Y, refined by a parabola."""
    g = np.real(y_core)
    index = int(np.argmin(g))
    if g[index] >= 0:
        raise MeasureError("core conductance is never negative in the sweep")
    if index == 0 or index == len(g) - 1:
        raise MeasureError(f"most negative conductance sits at the sweep edge ({f[index]:.4g} Hz); widen the sweep")
    offset = f[index - 1:index + 2] - f[index]
    a, b, c = np.polyfit(offset, g[index - 1:index + 2], 2)
    if a <= 0:
        return float(f[index]), float(g[index])
    vertex = -b / (2 * a)
    return float(f[index] + vertex), float(c - b * b / (4 * a))


def series_resonance(f, z_branch):
    """Where the reactance of the coil plus C_g turns from capacitive to inductive."""
    found = crossings(f, np.imag(z_branch), 0.0, "rise")
    if len(found) == 0:
        raise MeasureError("gate branch reactance never crosses zero from below in the sweep")
    magnitude = np.interp(found, f, np.abs(z_branch))
    return float(found[np.argmin(magnitude)])


def oscillation_frequency(f, y_total):
    """Where Im Y at the drain rises through zero while Re Y is negative."""
    found = crossings(f, np.imag(y_total), 0.0, "rise")
    conductance = np.interp(found, f, np.real(y_total))
    negative = conductance < 0
    if not np.any(negative):
        raise MeasureError("no susceptance zero with negative conductance; the core would not oscillate")
    pick = np.argmin(np.where(negative, conductance, np.inf))
    return float(found[pick]), float(conductance[pick])


def analyse(f, y_core, z_branch, y_total, f_branch=None):
    f = np.asarray(f, dtype=float)
    f_peak, g_peak = conductance_peak(f, y_core)
    f_sr = series_resonance(f if f_branch is None else np.asarray(f_branch, dtype=float), z_branch)
    f_osc, g_osc = oscillation_frequency(f, y_total)
    return OnePort(f_peak, g_peak, f_sr, f_osc, g_osc)


def equation_1(f, gm0, inductance, cg, rs):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return gm0 / (s * s * inductance * cg + s * cg * rs + 1)


def equation_4(f, gm0, inductance, cg, rs):
    w_sr = 1 / np.sqrt(inductance * cg)
    q_sr = np.sqrt(inductance / cg) / rs
    wn = 2 * np.pi * np.asarray(f, dtype=float) / w_sr
    return gm0 * (1 - wn**2) / ((1 - wn**2) ** 2 + (wn / q_sr) ** 2)


def plot(path, f, y_core, gm0, inductance, cg, rs, result=None):
    """Small PNG of the simulated Re Y against equations (1) and (4)."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.asarray(f, dtype=float)
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(f / 1e9, 1e3 * np.real(y_core), label="simulated Re Y", linewidth=1.6)
    axes.plot(f / 1e9, 1e3 * np.real(equation_1(f, gm0, inductance, cg, rs)), "--", label="Re of eq. (1)")
    step = max(1, len(f) // 40)
    axes.plot(f[::step] / 1e9, 1e3 * equation_4(f[::step], gm0, inductance, cg, rs), "o",
              markersize=3, fillstyle="none", label="eq. (4)")
    if result is not None:
        axes.axvline(result.f_sr / 1e9, color="grey", linewidth=0.8, linestyle=":")
        axes.axvline(result.f_peak / 1e9, color="grey", linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("conductance (mS)")
    axes.set_title("Core conductance", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
