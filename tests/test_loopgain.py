import numpy as np
import pytest
from scipy.optimize import brentq

from gazelle5 import MeasureError, loopgain
from gazelle5.cli import main
from gazelle5.wrdata import write

F0 = 5e9
F = np.linspace(4e9, 6e9, 2001)


def return_ratio(f, gain, f0=F0, q=5.0):
    """Negative-feedback return ratio of a resonant loop: T = -gain at f0."""
    return -gain / (1 + 1j * q * (f / f0 - f0 / f))


def injections(f, t):
    """Node values of both injection runs for a loop with T and a frequency-dependent loading."""
    ratio = 0.4 + 0.3j * f / F0
    tv = t + (1 + t) * ratio
    ti = t + (1 + t) / ratio
    vx = (1 + 0.2j) * np.ones_like(f)
    ix = 2e-3 * (1 - 0.1j) * np.ones_like(f)
    return vx, -tv * vx, ix, -ti * ix


def test_recovers_return_ratio():
    t = return_ratio(F, 3.0)
    result = loopgain.measure(F, *injections(F, t)[:2], F, *injections(F, t)[2:])
    assert result.gain == pytest.approx(3.0, rel=1e-4)
    assert result.frequency == pytest.approx(F0, rel=1e-6)


def test_loading_matters():
    t = return_ratio(F, 3.0)
    vx, vy, _, _ = injections(F, t)
    voltage_only = loopgain.zero_phase(F, vy / vx)
    assert abs(voltage_only.gain - 3.0) > 0.3


def test_worst_of_runs():
    results = [loopgain.zero_phase(F, -return_ratio(F, gain)) for gain in (3.0, 2.5, 4.0)]
    index, worst = loopgain.worst(results)
    assert (index, worst.gain) == (1, pytest.approx(2.5, rel=1e-4))
    index, worst = loopgain.worst(results[::-1])
    assert (index, worst.gain) == (1, pytest.approx(2.5, rel=1e-4))
    index, worst = loopgain.worst(results[1:])
    assert (index, worst.gain) == (0, pytest.approx(2.5, rel=1e-4))


def test_window_picks_crossing():
    def loop(f):
        return -(return_ratio(f, 3.0, f0=4.5e9, q=20) + return_ratio(f, 2.0, f0=5.5e9, q=20))

    low = brentq(lambda f: np.imag(loop(f)), 4.3e9, 4.7e9)
    high = brentq(lambda f: np.imag(loop(f)), 5.3e9, 5.7e9)
    assert loopgain.zero_phase(F, loop(F)).frequency == pytest.approx(low, rel=1e-6)
    assert loopgain.zero_phase(F, loop(F), fmin=5e9).frequency == pytest.approx(high, rel=1e-6)


def test_no_zero_phase():
    with pytest.raises(MeasureError):
        loopgain.zero_phase(F, return_ratio(F, 3.0))


def test_grids_must_match():
    t = return_ratio(F, 3.0)
    vx, vy, ix, iy = injections(F, t)
    with pytest.raises(MeasureError, match="frequency points"):
        loopgain.measure(F, vx, vy, F * 1.001, ix, iy)


def test_cli(tmp_path, capsys):
    files = []
    for gain in (3.0, 2.2):
        vx, vy, ix, iy = injections(F, return_ratio(F, gain))
        voltage, current = tmp_path / f"v{gain}.dat", tmp_path / f"i{gain}.dat"
        write(voltage, "frequency", F, {"v(x)": vx, "v(y)": vy}, digits=12)
        write(current, "frequency", F, {"i(vx)": ix, "i(vy)": iy}, digits=12)
        files += [str(voltage), str(current)]
    names = ["--vx", "v(x)", "--vy", "v(y)", "--ix", "i(vx)", "--iy", "i(vy)"]
    for order in (files, files[2:] + files[:2]):
        assert main(["loopgain", *names, *order]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["loop_gain"]) == pytest.approx(2.2, rel=1e-4)
        assert float(figures["f_zero_ghz"]) == pytest.approx(5.0, rel=1e-5)
    assert figures["worst_run"] == "1"
    assert main(["loopgain", *names, *files[:3]]) == 1
