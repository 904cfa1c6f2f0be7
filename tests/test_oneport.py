import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from gazelle5 import MeasureError, oneport
from gazelle5.cli import main
from gazelle5.wrdata import write

L = 1e-9
F_SR = 4.8e9
CG = 1 / ((2 * np.pi * F_SR) ** 2 * L)
Q_SR = 10.0
RS = np.sqrt(L / CG) / Q_SR
GM0 = 60e-3
CD = 2 * CG
F = np.linspace(4e9, 7e9, 3001)


def branch_impedance(f):
    s = 2j * np.pi * f
    return RS + s * L + 1 / (s * CG)


def core_admittance(f, gm0=GM0):
    return oneport.equation_1(f, gm0, L, CG, RS) + 1 / branch_impedance(f)


def total_admittance(f, gm0=GM0):
    return core_admittance(f, gm0) + 2j * np.pi * f * CD


def test_equations_agree():
    assert np.allclose(np.real(oneport.equation_1(F, GM0, L, CG, RS)), oneport.equation_4(F, GM0, L, CG, RS))


def test_conductance_peak_of_equation_4():
    f_peak, g_peak = oneport.conductance_peak(F, oneport.equation_1(F, GM0, L, CG, RS))
    assert f_peak / F_SR == pytest.approx(np.sqrt(1 + 1 / Q_SR), rel=1e-5)
    exact = oneport.equation_4(F_SR * np.sqrt(1 + 1 / Q_SR), GM0, L, CG, RS)
    assert g_peak == pytest.approx(exact, rel=1e-4)
    assert g_peak < 0


def test_series_resonance():
    assert oneport.series_resonance(F, branch_impedance(F)) == pytest.approx(F_SR, rel=1e-7)


def test_oscillation_frequency():
    exact = brentq(lambda f: np.imag(total_admittance(f)), F_SR * 1.05, 6.9e9)
    f_osc, g_osc = oneport.oscillation_frequency(F, total_admittance(F))
    assert f_osc == pytest.approx(exact, rel=1e-6)
    assert g_osc < 0


def test_equation_6_for_lossless_branch():
    s = 2j * np.pi * F
    y_total = -1e-6 + s * CD + 1 / (s * L + 1 / (s * CG))
    f_osc, _ = oneport.oscillation_frequency(F, y_total)
    assert f_osc == pytest.approx(F_SR * np.sqrt(1 + CG / CD), rel=1e-6)


def test_ratios():
    result = oneport.analyse(F, core_admittance(F), branch_impedance(F), total_admittance(F))
    peak = minimize_scalar(lambda f: np.real(core_admittance(f)), bounds=(4.9e9, 5.5e9), method="bounded",
                           options={"xatol": 1e3}).x
    assert result.peak_ratio == pytest.approx(peak / F_SR, rel=1e-5)
    assert result.osc_ratio == pytest.approx(result.f_osc / peak, rel=1e-5)


def test_no_negative_conductance():
    with pytest.raises(MeasureError):
        oneport.conductance_peak(F, 1 / branch_impedance(F))


def test_wrong_sign_of_gm0_does_not_oscillate():
    with pytest.raises(MeasureError, match="would not oscillate"):
        oneport.oscillation_frequency(F, total_admittance(F, gm0=-GM0))


def test_peak_at_sweep_edge():
    narrow = F[F < 4.9e9]
    with pytest.raises(MeasureError, match="edge"):
        oneport.conductance_peak(narrow, oneport.equation_1(narrow, GM0, L, CG, RS))


def test_plot(tmp_path):
    path = tmp_path / "oneport.png"
    oneport.plot(path, F, core_admittance(F), GM0, L, CG, RS)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


def test_cli(tmp_path, capsys):
    write(tmp_path / "ac.dat", "frequency", F, {"y_core": core_admittance(F), "i(vcore)": core_admittance(F) * 0.5j,
                                                "v(d)": np.full(len(F), 0.5j)}, digits=12)
    write(tmp_path / "branch.dat", "frequency", F, {"z_branch": branch_impedance(F)}, digits=12)
    plot = tmp_path / "oneport.png"
    assert main(["oneport", str(tmp_path / "ac.dat"), "--core", "y_core", "--branch-file",
                 str(tmp_path / "branch.dat"), "--branch-z", "z_branch", "--cd", repr(float(CD)), "--plot", str(plot),
                 "--gm0", repr(GM0), "--inductance", repr(L), "--cg", repr(float(CG)), "--rs", repr(float(RS))]) == 0
    assert main(["oneport", str(tmp_path / "ac.dat"), "--core-current", "i(vcore)", "--core-voltage", "v(d)",
                 "--branch-file", str(tmp_path / "branch.dat"), "--branch-z", "z_branch", "--cd", repr(float(CD))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:6] == lines[6:]
    figures = dict(line.split(" = ") for line in lines)
    result = oneport.analyse(F, core_admittance(F), branch_impedance(F), total_admittance(F))
    assert float(figures["peak_ratio"]) == pytest.approx(result.peak_ratio, rel=1e-5)
    assert float(figures["osc_ratio"]) == pytest.approx(result.osc_ratio, rel=1e-5)
    assert float(figures["f_sr_ghz"]) == pytest.approx(4.8, rel=1e-6)
    assert plot.exists()
