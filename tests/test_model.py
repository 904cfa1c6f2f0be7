import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gazelle5 import MeasureError, wave, wrdata

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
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


# fits of the supply, iref, ready and edge figures, on records with a known answer

def fails(call, *args):
    with pytest.raises((bench.BenchError, MeasureError)):
        call(*args)


def supply_record(path, stop, currents):
    """Block supplies with a 5 GHz ripple on a constant each, and an out column."""
    t = np.arange(0, stop + 1e-12, 1e-12)
    ripple = np.sin(2 * np.pi * 5e9 * t)
    vectors = {name: current * (1 + 0.3 * ripple) for name, current in zip(bench.SUPPLIES, currents)}
    wrdata.write(path, "time", t, {"v(out)": 0.6 + 0.5 * ripple, **vectors})


STOP = bench.ACTIVE_STOP + bench.RECORD_MARGIN


def test_active_current_is_the_sum_of_the_block_supplies(tmp_path):
    path = tmp_path / "active.txt"
    supply_record(path, STOP, [6.7e-3, 1.2e-3, 97e-6, 5e-9, 1e-9])
    assert bench.fit_active(path) == pytest.approx(6.7e-3 + 1.2e-3 + 97e-6 + 6e-9, rel=1e-3)


def test_active_current_takes_the_last_five_ref_cycles(tmp_path):
    path = tmp_path / "active.txt"
    t = np.arange(0, STOP + 1e-12, 1e-12)
    vectors = {name: np.zeros_like(t) for name in bench.SUPPLIES}
    vectors["i(vs_core)"] = np.where(t < bench.REF_DELAY + 2 * bench.REF_PERIOD, 1e-3, 8e-3)
    wrdata.write(path, "time", t, {"v(out)": 0.6 + 0.5 * np.sin(2 * np.pi * 5e9 * t), **vectors})
    assert bench.fit_active(path) == pytest.approx(8e-3, rel=1e-3)


def test_active_current_without_oscillation_fails(tmp_path):
    path = tmp_path / "active.txt"
    t = np.arange(0, STOP + 1e-12, 1e-12)
    wrdata.write(path, "time", t, {"v(out)": np.full_like(t, 0.6), **{name: np.full_like(t, 1e-3) for name in bench.SUPPLIES}})
    fails(bench.fit_active, path)


def test_active_current_missing_supply_short_or_garbled_fails(tmp_path):
    path = tmp_path / "active.txt"
    t = np.arange(0, STOP + 1e-12, 1e-12)
    wrdata.write(path, "time", t, {"v(out)": 0.6 + 0.5 * np.sin(2 * np.pi * 5e9 * t),
                                   **{name: np.full_like(t, 1e-3) for name in bench.SUPPLIES[:-1]}})
    fails(bench.fit_active, path)
    supply_record(path, STOP / 2, [6.7e-3, 1.2e-3, 97e-6, 0, 0])
    fails(bench.fit_active, path)
    fails(bench.fit_active, CASES / "garbled.dat")
    fails(bench.fit_active, tmp_path / "none.txt")


def pdown_record(path, stop, level, spike):
    """Sleep current with a 20 ps spike at every ref edge; the mean over whole ref cycles is known."""
    t = np.arange(0, stop + 1e-12, 1e-12)
    phase = np.mod(t - bench.REF_DELAY, bench.REF_PERIOD)
    current = np.where((t >= bench.REF_DELAY) & (phase < 20e-12), level + spike, level)
    wrdata.write(path, "time", t, {"i(vmacro)": current})
    return level + spike * 20e-12 / bench.REF_PERIOD


def test_powerdown_current_over_whole_ref_cycles(tmp_path):
    path = tmp_path / "pdown.txt"
    stop = bench.PDOWN_START + bench.PDOWN_CYCLES * bench.REF_PERIOD + bench.RECORD_MARGIN
    expected = pdown_record(path, stop, 1.29e-6, 50e-6)
    assert bench.fit_powerdown(path) == pytest.approx(expected, rel=2e-3)


def test_powerdown_current_of_the_wrong_sign_short_or_missing_fails(tmp_path):
    path = tmp_path / "pdown.txt"
    stop = bench.PDOWN_START + bench.PDOWN_CYCLES * bench.REF_PERIOD
    pdown_record(path, stop, -1.29e-6, 0)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.fit_powerdown(path)
    pdown_record(path, stop / 2, 1.29e-6, 0)
    fails(bench.fit_powerdown, path)
    fails(bench.fit_powerdown, CASES / "garbled.dat")
    fails(bench.fit_powerdown, tmp_path / "none.txt")


OP_LOG = """Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
v_iref = 0.299339
v_supply = 1.08
i_iref = 9.13485E-05
"""


def test_iref_resistance_from_the_operating_point(tmp_path):
    path = tmp_path / "bias.log"
    path.write_text(OP_LOG)
    found = bench.fit_iref(path)
    assert found["r_iref"] == pytest.approx((1.08 - 0.299339) / 9.13485e-5, rel=1e-9)
    assert found["v_iref"] == 0.299339 and found["i_iref"] == 9.13485e-5


@pytest.mark.parametrize("text", [
    OP_LOG.replace("i_iref = 9.13485E-05", ""),
    OP_LOG.replace("9.13485E-05", "-9.13485E-05"),
    OP_LOG.replace("0.299339", "1.2"),
    OP_LOG.replace("0.299339", "nan"),
    OP_LOG.replace("0.299339", "0.2993x9"),
    OP_LOG + "v_iref = 0.3\n",
])
def test_iref_missing_garbled_or_reversed_fails(tmp_path, text):
    path = tmp_path / "bias.log"
    path.write_text(text)
    fails(bench.fit_iref, path)


def test_iref_missing_log_fails(tmp_path):
    fails(bench.fit_iref, tmp_path / "bias.log")


def ready_record(path, stop, release, rise, glitch=None):
    t = np.arange(0, stop + 1e-12, 10e-12)
    pd = np.interp(t, [0, release - 25e-12, release + 25e-12, stop], [VDD, VDD, 0, 0])
    ready = np.interp(t, [0, rise - 30e-12, rise + 30e-12, stop], [0, 0, VDD, VDD])
    if glitch is not None:
        ready = np.where(np.abs(t - glitch) < 100e-12, VDD, ready)
    wrdata.write(path, "time", t, {"v(pd)": pd, "v(ready)": ready})


def test_ready_delay_after_release(tmp_path):
    path = tmp_path / "wake.txt"
    ready_record(path, 135e-9, 10.325e-9, 122.7e-9)
    assert bench.fit_ready(path, VDD, 135e-9) == pytest.approx(112.375e-9, abs=20e-12)


@pytest.mark.parametrize("rise, glitch", [(140e-9, None), (122.7e-9, 5e-9), (122.7e-9, 60e-9)])
def test_ready_late_early_or_glitching_fails(tmp_path, rise, glitch):
    path = tmp_path / "wake.txt"
    ready_record(path, 135e-9, 10.325e-9, rise, glitch)
    with pytest.raises(bench.BenchError):
        bench.fit_ready(path, VDD, 135e-9)


def test_ready_missing_vector_or_garbled_record_fails(tmp_path):
    path = tmp_path / "wake.txt"
    t = np.arange(0, 135e-9, 10e-12)
    wrdata.write(path, "time", t, {"v(pd)": np.zeros_like(t)})
    fails(bench.fit_ready, path, VDD, 135e-9)
    fails(bench.fit_ready, CASES / "garbled.dat", VDD, 135e-9)


def clock_record(path, rise, fall, period=200e-12, cycles=60):
    """Trapezoid clock from -0.03 to 1.23 V with linear 0 to 100% edges."""
    t = np.arange(0, cycles * period, 0.5e-12)
    levels = np.interp(np.mod(t, period), [0, rise, period / 2, period / 2 + fall, period], [0, 1, 1, 0, 0])
    wrdata.write(path, "time", t, {"v(out)": -0.03 + 1.26 * levels})


def test_edge_is_the_mean_20_to_80_percent_time(tmp_path):
    path = tmp_path / "out.txt"
    clock_record(path, 30e-12, 45e-12)
    found = bench.fit_edge(path, 2e-9)
    assert found["t_rise"] == pytest.approx(18e-12, rel=0.01)
    assert found["t_fall"] == pytest.approx(27e-12, rel=0.01)
    assert found["t_edge"] == pytest.approx(22.5e-12, rel=0.01)


def test_edge_without_a_clock_or_record_fails(tmp_path):
    path = tmp_path / "out.txt"
    t = np.arange(0, 10e-9, 1e-12)
    wrdata.write(path, "time", t, {"v(out)": np.full_like(t, 0.6)})
    fails(bench.fit_edge, path, 2e-9)
    fails(bench.fit_edge, CASES / "garbled.dat", 0)
    fails(bench.fit_edge, tmp_path / "none.txt", 0)


def test_model_supply_ready_and_edge_follow_the_card(osdi, tmp_path):
    PARAMETERS.update(t_ready=60e-9, t_edge=30e-12, i_active=6e-3, i_powerdown=2e-6, r_iref=8e3)
    try:
        (tmp_path / "model.sp").write_text(deck(osdi, 0.6, 0, 1, 80e-9).replace(
            "wrdata wave.txt v(out) v(ready) v(nmacro#envelope)",
            "wrdata wave.txt v(out) v(ready) v(pd) i(vdd) v(iref) v(nmacro#bias)"))
    finally:
        for name in ("t_ready", "t_edge", "i_active", "i_powerdown", "r_iref"):
            del PARAMETERS[name]
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp_path / "wave.txt"
    table = wrdata.read(path)
    assert bench.fit_ready(path, VDD, 80e-9) == pytest.approx(60e-9, abs=0.5e-9)
    assert bench.fit_edge(path, 70e-9)["t_edge"] == pytest.approx(30e-12, rel=0.02)

    # The supply follows the bias state from i_powerdown to i_active, and vdd also feeds
    # the 100 uA sink. The pin sits r_iref below vdd while awake.
    t = table.scale
    supply = 2e-6 + (6e-3 - 2e-6) * table.real("v(nmacro#bias)") + 100e-6
    assert -wave.average(t, table.real("i(vdd)"), 1e-9, 4e-9) == pytest.approx(2e-6 + 100e-6, rel=1e-3)
    awake = t > 70e-9
    assert np.mean(-table.real("i(vdd)")[awake] / supply[awake]) == pytest.approx(1, abs=1e-3)
    assert np.mean(table.real("v(iref)")[awake]) == pytest.approx(VDD - 100e-6 * 8e3, abs=1e-3)


def test_ref_cycles_are_whole_and_end_before_the_stop():
    assert bench.ref_cycles(10e-9, 1) == pytest.approx([1e-9, 7.4e-9], abs=1e-15)
    assert bench.ref_cycles(24e-9, 2) == pytest.approx([7.4e-9, 13.8e-9, 20.2e-9], abs=1e-15)
    with pytest.raises(bench.BenchError, match="fewer than 3 whole ref cycles"):
        bench.ref_cycles(20e-9, 3)
