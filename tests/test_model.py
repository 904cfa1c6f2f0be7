import math
import shutil
import subprocess
from pathlib import Path

import pytest

from gazelle5 import wave, wrdata

ROOT = Path(__file__).parent.parent
VDD = 1.2
RELEASE = 5e-9
T_BIAS = 20e-9
TAU_START = 4e-9

# hand values: code 2 with a full cubic, the other codes flat
PARAMETERS = {
    "f0_0": 5.3e9, "f0_1": 5.1e9, "f0_2": 4.9e9, "f0_3": 4.7e9,
    "kvco_2": 350e6, "kvco2_2": 100e6, "kvco3_2": -200e6,
    "swing": 0.9, "t_bias": T_BIAS, "tau_start": TAU_START,
}


def expected_frequency(tune):
    x = tune - 0.6
    return 4.9e9 + 350e6 * x + 100e6 * x**2 - 200e6 * x**3


def deck(osdi, tune, band1, band0, stop):
    card = " ".join(f"{name}={value:g}" for name, value in PARAMETERS.items())
    return "\n".join([
        "* Gazelle5 model alone",
        f"Vdd vdd 0 {VDD}",
        "Isink iref 0 100u",
        f"Vtune vtune 0 {tune}",
        f"Vb1 band1 0 {band1 * VDD}",
        f"Vb0 band0 0 {band0 * VDD}",
        f"Vpd pd 0 pwl(0 {VDD} {RELEASE - 25e-12:g} {VDD} {RELEASE + 25e-12:g} 0)",
        "Vref ref 0 0",
        "Cout out 0 20f",
        "Nmacro vdd 0 iref vtune band1 band0 pd ref out ready gazelle5_hand",
        f".model gazelle5_hand gazelle5 {card}",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        "set wr_singlescale",
        "set wr_vecnames",
        f"pre_osdi {osdi}",
        f"tran 2p {stop:g} 0 2p",
        "wrdata wave.txt v(out) v(ready) v(nmacro#envelope)",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not installed"
    target = tmp_path_factory.mktemp("osdi") / "gazelle5.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/gazelle5.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def simulate(osdi, folder, tune, band1, band0, stop):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "model.sp").write_text(deck(osdi, tune, band1, band0, stop))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return wrdata.read(folder / "wave.txt")


@pytest.mark.parametrize("tune, band1, band0, frequency", [
    (0.6, 0, 0, 5.3e9),
    (0.6, 1, 0, expected_frequency(0.6)),
    (0.9, 1, 0, expected_frequency(0.9)),
    (0.3, 1, 0, expected_frequency(0.3)),
    # held at the end of the fitted range
    (1.2, 1, 0, expected_frequency(1.0)),
])
def test_frequency(osdi, tmp_path, tune, band1, band0, frequency):
    table = simulate(osdi, tmp_path, tune, band1, band0, 50e-9)
    found = wave.settled(table.scale, table.real("v(out)"), 20, 1e6)
    assert found.frequency == pytest.approx(frequency, rel=1e-4)
    assert found.amplitude == pytest.approx(0.9 * VDD, rel=0.02)


def test_envelope(osdi, tmp_path):
    table = simulate(osdi, tmp_path, 0.6, 0, 1, 50e-9)
    t = table.scale
    envelope = table.real("v(nmacro#envelope)")

    # parked while pd is high
    before = t < RELEASE - 50e-12
    assert max(abs(table.real("v(out)")[before])) < 0.01
    assert max(envelope[before]) < 1e-3

    # first order from t_bias after release: 50% and 90% points
    for fraction in (0.5, 0.9):
        rise = wave.crossings(t, envelope, fraction)
        assert len(rise) == 1
        expected = RELEASE + T_BIAS + TAU_START * math.log(1 / (1 - fraction))
        assert rise[0] == pytest.approx(expected, abs=0.5e-9)
    assert envelope[-1] == pytest.approx(1 - math.exp(-(t[-1] - RELEASE - T_BIAS) / TAU_START), abs=1e-3)
