import math

import numpy as np
import pytest

from gazelle5 import MeasureError, pnoise, wrdata
from gazelle5.cli import main

F0 = 5e9
PERIOD = 1 / F0
POINTS = 200
AMPLITUDE = 0.4
CNODE = 1e-12
Q_MAX = CNODE * AMPLITUDE
CHARGE = 0.002 * Q_MAX


def injected_record(phases, charge=CHARGE, spacing=12, exact=False):
    """Ideal LC tank v = A cos(phi) with charge kicks at the given crossing phases.

    Phases are counted from the rising crossing (phi = -pi/2). With exact=False each
    kick moves the phase by -sin(phi) q/q_max and keeps the amplitude. With exact=True
    the tank state is kicked as it would be (v steps by q/C, inductor current stays).
    """
    dt = PERIOD / POINTS
    omega = 2 * np.pi * F0
    total = spacing * (len(phases) + 1)
    t = np.arange(total * POINTS) * dt
    v = np.empty_like(t)
    current = np.zeros_like(t)
    offset, amplitude = 0.3, AMPLITUDE
    start = 0
    times, actual, steps = [], [], []
    for k, theta in enumerate(phases):
        wanted = (2 * np.pi * spacing * (k + 1) + theta - np.pi / 2 - offset) / omega
        index = int(round(wanted / dt))
        v[start:index] = amplitude * np.cos(omega * t[start:index] + offset)
        phi = omega * t[index] + offset
        kick = charge / CNODE
        if exact:
            new_phi = math.atan2(amplitude * math.sin(phi), amplitude * math.cos(phi) + kick)
            amplitude = math.hypot(amplitude * math.cos(phi) + kick, amplitude * math.sin(phi))
            step = (new_phi - phi + np.pi) % (2 * np.pi) - np.pi
        else:
            step = -math.sin(phi) * charge / Q_MAX
        offset += step
        steps.append(step)
        current[index - 1:index + 2] = np.array([0.5, 1.0, 0.5]) * charge / (2 * dt)
        times.append(t[index])
        actual.append((phi + np.pi / 2) % (2 * np.pi))
        start = index
    v[start:] = amplitude * np.cos(omega * t[start:] + offset)
    return t, v, current, np.array(times), np.array(actual), np.array(steps)


PHASES = 2 * np.pi * (np.arange(16) + 0.37) / 16


@pytest.fixture(scope="module")
def record():
    return injected_record(PHASES)


# ISF of an ideal tank

def test_isf_matches_ideal_tank(record):
    t, v, _, times, actual, _ = record
    shape = pnoise.isf(t, v, times, CHARGE, Q_MAX)
    order = np.argsort(actual)
    assert np.allclose(shape.phase, actual[order], atol=2e-3)
    assert np.allclose(shape.gamma, np.cos(actual[order]), atol=2e-3)
    assert shape.rms == pytest.approx(1 / math.sqrt(2), abs=1e-3)
    assert shape.dc == pytest.approx(0, abs=1e-3)
    assert shape.period == pytest.approx(PERIOD, rel=1e-6)


def test_phase_steps_of_exact_tank_kick():
    t, v, _, times, _, steps = injected_record(PHASES, exact=True)
    phase, shift, period, _ = pnoise.phase_shifts(t, v, times)
    assert np.allclose(shift, steps, rtol=0, atol=2e-6)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_isf_scales_with_q_max(record):
    t, v, _, times, _, _ = record
    single = pnoise.isf(t, v, times, CHARGE, Q_MAX)
    double = pnoise.isf(t, v, times, CHARGE, 2 * Q_MAX)
    assert double.rms == pytest.approx(2 * single.rms, rel=1e-9)


def test_pulses_found(record):
    t, _, current, times, _, _ = record
    found, charges = pnoise.find_pulses(t, current)
    assert np.allclose(found, times, rtol=0, atol=1e-15)
    assert np.allclose(charges, CHARGE, rtol=1e-9)


# injection sign

def test_flipped_charge_given_correctly():
    t, v, current, times, actual, _ = injected_record(PHASES, charge=-CHARGE)
    found, charges = pnoise.find_pulses(t, current)
    assert np.all(charges < 0)
    shape = pnoise.isf(t, v, found, charges, Q_MAX)
    assert np.allclose(shape.gamma, np.cos(np.sort(actual)), atol=2e-3)


def test_flipped_charge_flips_gamma(record):
    t, v, _, times, actual, _ = record
    upright = pnoise.isf(t, v, times, CHARGE, Q_MAX)
    flipped_t, flipped_v, _, flipped_times, flipped_actual, _ = injected_record(PHASES, charge=-CHARGE)
    flipped = pnoise.isf(flipped_t, flipped_v, flipped_times, CHARGE, Q_MAX, check_sign=False)
    assert np.allclose(upright.gamma, np.cos(np.sort(actual)), atol=2e-3)
    assert np.allclose(flipped.gamma, -np.cos(np.sort(flipped_actual)), atol=2e-3)
    assert flipped.rms == pytest.approx(upright.rms, abs=1e-3)
    assert flipped.dc == pytest.approx(-upright.dc, abs=1e-3)


def test_flipped_charge_detected():
    t, v, _, times, _, _ = injected_record(PHASES, charge=-CHARGE)
    with pytest.raises(pnoise.SignError):
        pnoise.isf(t, v, times, CHARGE, Q_MAX)


# injection layout

def test_injections_too_close():
    t, v, _, times, _, _ = injected_record(PHASES[:8], spacing=5)
    with pytest.raises(MeasureError, match="apart"):
        pnoise.isf(t, v, times, CHARGE, Q_MAX)


def test_phases_bunched():
    phases = np.linspace(0.1, 1.0, 8)
    t, v, _, times, _, _ = injected_record(phases)
    with pytest.raises(MeasureError, match="gap"):
        pnoise.isf(t, v, times, CHARGE, Q_MAX)


# noise-modulating function

def test_nmf_follows_current():
    t = np.arange(20 * POINTS) * PERIOD / POINTS
    theta = 2 * np.pi * F0 * t
    v = AMPLITUDE * np.sin(theta)
    current = 1e-3 * (1 + np.cos(theta)) / 2 + 1e-3
    alpha = pnoise.nmf(t, v, current)
    grid = pnoise.grid()
    assert np.allclose(alpha, ((1 + np.cos(grid)) / 2 + 1) / 2, atol=2e-3)


def test_nmf_phase_reference():
    t = np.arange(20 * POINTS) * PERIOD / POINTS
    theta = 2 * np.pi * F0 * t
    v = AMPLITUDE * np.sin(theta)
    current = np.maximum(np.sin(theta), 0)
    alpha = pnoise.nmf(t, v, current)
    assert np.argmax(alpha) == pytest.approx(pnoise.GRID / 4, abs=2)


# Hajimiri and Lee sum

def cosine_isf(q_max=Q_MAX):
    return pnoise.Isf(np.array([0.0]), np.array([1.0]), q_max, PERIOD, 1, np.array([0.0, 1.0, 0.0]), 0.0)


def test_white_level():
    white = 1e-22
    result = pnoise.source_noise(cosine_isf(), np.ones(pnoise.GRID), white, 0.0, 1e6)
    expected = 0.5 * white / (2 * Q_MAX**2 * (2 * np.pi * 1e6) ** 2)
    assert result.level == pytest.approx(expected, rel=1e-9)
    assert result.gamma_eff_rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert result.corner_1f3 == 0


def test_flicker_upconverted_by_dc():
    white, flicker = 1e-22, 4e-22
    alpha = (1 + np.cos(pnoise.grid())) / 2
    result = pnoise.source_noise(cosine_isf(), alpha, white, flicker, 1e6)
    assert result.gamma_eff_dc == pytest.approx(0.25, rel=1e-9)
    assert result.gamma_eff_rms**2 == pytest.approx(7 / 32, rel=1e-9)
    expected = (7 / 32 * white + 1 / 16 * flicker) / (2 * Q_MAX**2 * (2 * np.pi * 1e6) ** 2)
    assert result.level == pytest.approx(expected, rel=1e-9)
    corner_1f = 1e6 * flicker / white
    assert result.corner_1f3 == pytest.approx(corner_1f * (1 / 16) / (7 / 32), rel=1e-9)


def test_bias_line():
    assert pnoise.dbc(pnoise.bias_noise(2e8, 1e-22, 1e6)) == pytest.approx(10 * math.log10(2e-18), abs=1e-9)


def test_density_units():
    frequency = np.array([1e5, 1e6, 1e7, 1e9])
    psd = np.array([1e-20, 1e-21, 2e-22, 1e-22])
    assert pnoise.density(frequency, psd, 1e6, "psd") == pytest.approx(1e-21)
    assert pnoise.density(frequency, np.sqrt(psd), 1e6, "asd") == pytest.approx(1e-21)
    assert pnoise.density(frequency, psd, math.sqrt(1e5 * 1e6), "psd") == pytest.approx(math.sqrt(1e-41))
    with pytest.raises(MeasureError):
        pnoise.density(frequency, psd, 2e9, "psd")


def test_white_above_offset_rejected():
    with pytest.raises(MeasureError):
        pnoise.split_density(1e-22, 2e-22)
    assert pnoise.split_density(5e-22, 1e-22) == pytest.approx(4e-22)


# command line

@pytest.fixture(scope="module")
def case(tmp_path_factory, record):
    folder = tmp_path_factory.mktemp("pnoise")
    t, v, current = record[:3]
    wrdata.write(folder / "isf.dat", "time", t, {"v(d)": v, "i(vinj)": current,
                                                   "i(vm1)": 1e-3 * np.ones_like(t)}, digits=12)
    frequency = np.logspace(3, 10, 36)
    white = 1e-22 * np.ones_like(frequency)
    flicker = 1e-22 * 1e6 / frequency
    wrdata.write(folder / "noise.dat", "frequency", frequency,
                 {"inoise_m1": white + flicker, "inoise_bias": 1e-22 * np.ones_like(frequency)})
    return folder


def test_cli_estimate(case, capsys):
    code = main(["pnoise", "--isf", str(case / "isf.dat"), "--node", "v(d)", "--inject", "i(vinj)",
                 "--cnode", str(CNODE), "--noise", str(case / "noise.dat"), "--noise-unit", "psd",
                 "--source", "m1", "i(vm1)", "inoise_m1", "--pushing", "2e8", "--bias-noise", "inoise_bias"])
    out = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["gamma_rms"]) == pytest.approx(1 / math.sqrt(2), abs=2e-3)
    assert float(figures["q_max_fc"]) == pytest.approx(Q_MAX * 1e15, rel=1e-3)
    core = 10 * math.log10(0.5 * 1e-22 / (2 * Q_MAX**2 * (2 * np.pi * 1e6) ** 2))
    bias = 10 * math.log10(4e16 * 1e-22 / 2e12)
    total = 10 * math.log10(10 ** (core / 10) + 10 ** (bias / 10))
    assert float(figures["pn_core_m1_dbc"]) == pytest.approx(core, abs=0.02)
    assert float(figures["pn_bias_dbc"]) == pytest.approx(bias, abs=1e-3)
    assert float(figures["pn_1mhz_dbc"]) == pytest.approx(total, abs=0.02)


def cli_args(folder, noise):
    return ["pnoise", "--isf", str(folder / "isf.dat"), "--node", "v(d)", "--inject", "i(vinj)",
            "--qmax", str(Q_MAX), "--noise", str(noise), "--noise-unit", "psd",
            "--source", "m1", "none", "inoise_m1", "--no-bias"]


def test_cli_missing_noise_file(case, capsys):
    assert main(cli_args(case, case / "absent.dat")) != 0
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "frequency inoise_m1\n", "frequency inoise_m1\n1e6 2e-22\n1e9 x\n"])
def test_cli_bad_noise_file(case, tmp_path, text, capsys):
    (tmp_path / "bad.dat").write_text(text)
    assert main(cli_args(case, tmp_path / "bad.dat")) != 0
    assert "bad.dat" in capsys.readouterr().err


def test_missing_noise_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "absent.dat")


def test_cli_needs_bias_decision(case):
    arguments = cli_args(case, case / "noise.dat")
    arguments.remove("--no-bias")
    assert main(arguments) != 0
