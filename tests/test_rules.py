import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layouts  # noqa: E402

RULES = Path(__file__).parent.parent / "layout" / "rules.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layouts.write(tmp_path_factory.mktemp("rules"))


def run(*arguments):
    return subprocess.run([sys.executable, str(RULES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def counts(stdout):
    figures = dict(line.split(" = ") for line in stdout.splitlines() if not line.startswith(" "))
    return int(figures["lu_b_violations"]), int(figures["wide_space_violations"])


# verdicts

@pytest.mark.parametrize("name", layouts.CASES)
def test_case_verdict(cases, name):
    _, lu_expected, wide_expected = layouts.CASES[name]
    result = run(cases / f"{name}.gds")
    assert counts(result.stdout) == (lu_expected, wide_expected), result.stdout + result.stderr
    assert result.returncode == (1 if lu_expected or wide_expected else 0)
    assert result.stdout.count("\n  ") == lu_expected + wide_expected


def test_worst_place_of_far_diffusion(cases):
    line = run(cases / "lu_far.gds").stdout.splitlines()[1]
    assert line.startswith("  N+ at (28.000, ")
    assert line.endswith(" um, 27.000 um from the nearest substrate tie")


def test_worst_place_between_two_ties(cases):
    # Farthest point lies midway, inside the flagged piece, not at a corner
    line = run(cases / "lu_between.gds").stdout.splitlines()[1]
    reach = float(line.split(", ")[2].split(" um")[0])
    assert reach == pytest.approx(20.5, abs=0.03)


def test_plate_reports_tier_and_run(cases):
    stdout = run(cases / "m3_plate.gds").stdout
    assert "Metal3 at (12.200, 16.000) um, space 0.400 um" in stdout
    assert "12.000 um run, 0.6 um needed" in stdout


# files that cannot be checked

@pytest.mark.parametrize("name, message", [
    ("absent.gds", "cannot read"),
    # the reader's own warnings go to stdout, but no figure may follow them
    ("garbled.gds", "cannot read"),
    ("no_activ.gds", "Activ (1/0)"),
])
def test_unreadable_file_fails_with_no_figure(cases, name, message):
    result = run(cases / name)
    assert result.returncode == 2
    assert message in result.stderr
    assert " = " not in result.stdout


def test_no_top_cell(cases):
    result = run(cases / "no_cell.gds")
    assert result.returncode == 2
    assert "no top cell" in result.stderr


def test_top_cell_must_be_named_when_several(cases):
    assert run(cases / "two_tops.gds").returncode == 2
    assert run(cases / "two_tops.gds", "--top", "absent").returncode == 2
    result = run(cases / "two_tops.gds", "--top", "first")
    assert result.returncode == 0
    assert counts(result.stdout) == (0, 0)
