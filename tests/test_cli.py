import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "gazelle5", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_every_command_has_help():
    result = run("--help")
    assert result.returncode == 0
    for command in ("wave", "duty", "wake", "oneport", "loopgain", "tuning", "pnoise"):
        assert command in result.stdout


def test_figures_from_ngspice_file():
    result = run("wave", str(CASES / "rc_tran.dat"), "--vector", "v(in)", "--min-cycles", "1")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["f_out_ghz"]) - 2.0) < 1e-3
    assert abs(float(figures["amplitude_v"]) - 2.0) < 0.02


def test_missing_file_exits_non_zero():
    result = run("wave", str(CASES / "absent.dat"), "--vector", "v(out)")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_bad_arguments_exit_non_zero():
    result = run("wave", str(CASES / "garbled.dat"))
    assert result.returncode == 2
