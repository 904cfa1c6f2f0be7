import numpy as np
import pytest

from gazelle5 import MeasureError, noiseraw

FREQUENCY = [1e4, 1e6, 1e8]
# output transfer 2 V/A, so input-referred densities are the output ones over 2
TRANSFER = 2.0


def raw_text(columns, points=3, flags="real"):
    names = ["frequency", *columns]
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{FREQUENCY[row]:.6e}")
        lines += [f"\t{columns[name][row]:.9e}" for name in columns]
        lines.append("")
    return "\n".join(lines) + "\n"


def case_columns():
    # m1: 1 nV white and a flicker part that falls as 1/f, split over two columns of one name
    flicker = np.array([10e-9, 1e-9, 0.1e-9])
    white = np.full(3, 1e-9)
    m1 = np.sqrt(white**2 + flicker**2)
    resistor = np.full(3, 3e-9)
    spectrum = np.sqrt(m1**2 + resistor**2)
    return {
        "inoise_spectrum": spectrum / TRANSFER,
        "onoise_n.x1.m1": m1,
        "onoise_n.x1.m1_flicker": flicker / np.sqrt(2),
        "onoise_n.x1.m1_idid": white,
        "onoise_r.x2.r1": resistor,
        "onoise_r.x2.r1_thermal": resistor,
        "onoise_spectrum": spectrum,
    }


def write(tmp_path, columns, **options):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(columns, **options))
    return path


def duplicated(columns):
    """The flicker column twice under one name, as ngspice writes it for PSP."""
    names = list(columns)
    index = names.index("onoise_n.x1.m1_flicker")
    names.insert(index + 1, "onoise_n.x1.m1_flicker ")
    return {name: columns[name.strip()] for name in names}


def test_devices_and_referral(tmp_path):
    path = write(tmp_path, duplicated(case_columns()))
    raw = noiseraw.read(path)
    assert noiseraw.devices(raw) == ["n.x1.m1", "r.x2.r1"]
    found = noiseraw.contributions(raw)
    assert np.allclose(found["r.x2.r1"].total, (3e-9 / TRANSFER) ** 2, rtol=1e-6)
    assert np.allclose(found["r.x2.r1"].flicker, 0)
    assert np.allclose(found["n.x1.m1"].flicker, (np.array([10e-9, 1e-9, 0.1e-9]) / TRANSFER) ** 2, rtol=1e-6)
    assert np.allclose(found["n.x1.m1"].white, (1e-9 / TRANSFER) ** 2, rtol=1e-5)


def test_groups(tmp_path):
    raw = noiseraw.read(write(tmp_path, duplicated(case_columns())))
    groups = noiseraw.group(noiseraw.contributions(raw), {"m1": r"\.x1\.m1$"})
    assert set(groups) == {"m1", "other"}
    assert np.allclose(groups["other"].total, (3e-9 / TRANSFER) ** 2, rtol=1e-6)
    with pytest.raises(MeasureError, match="m2"):
        noiseraw.group(noiseraw.contributions(raw), {"m1": r"m1$", "m2": r"m2$"})


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noiseraw.read(tmp_path / "absent.raw")


def test_cut_file(tmp_path):
    path = write(tmp_path, case_columns())
    path.write_text("\n".join(path.read_text().splitlines()[:-4]))
    with pytest.raises(MeasureError, match="numbers"):
        noiseraw.read(path)


def test_complex_file(tmp_path):
    with pytest.raises(MeasureError, match="real"):
        noiseraw.read(write(tmp_path, case_columns(), flags="complex"))


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("frequency onoise_spectrum\n1e6 1e-9\n")
    with pytest.raises(MeasureError, match="variable list"):
        noiseraw.read(path)


def test_no_transfer(tmp_path):
    columns = case_columns()
    columns["inoise_spectrum"] = np.zeros(3)
    raw = noiseraw.read(write(tmp_path, columns))
    with pytest.raises(MeasureError):
        noiseraw.contributions(raw)
