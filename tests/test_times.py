import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

# Stands in for signoff: burns CPU for a fixed count, writes what it used, misses the row of
# the bench named missed and cannot measure the one named broken.
FAKE = f"#!{sys.executable}\n" + """import resource, sys
from pathlib import Path
total = 0
for number in range(3_000_000):
    total += number * number
usage = resource.getrusage(resource.RUSAGE_SELF)
out = Path(sys.argv[sys.argv.index("--out") + 1])
out.mkdir(parents=True, exist_ok=True)
(out / "cpu.txt").write_text(str(usage.ru_utime + usage.ru_stime))
verdict = {"missed": "missed", "broken": "not measured"}.get(sys.argv[3], "met")
print(f"row {sys.argv[3]}_row, {verdict} on the schematic")
sys.exit(0 if verdict == "met" else 1)
"""


def run_times(tmp_path, *arguments):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    (tools / "signoff").write_text(FAKE)
    (tools / "signoff").chmod(0o755)
    config = tmp_path / "project.toml"
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "jitter"\nfigure = "fast.jitter_ps"\nsamples = 4\n')
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n'
                      + "".join(f'[[bench]]\nname = "{name}"\n\n' for name in ("fast", "macro", "missed", "broken")))
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"}
    return subprocess.run([sys.executable, str(ROOT / "benches/times.py"), "--config", str(config),
                           "--out", str(tmp_path / "times"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=120)


def rows(tmp_path):
    table = (tmp_path / "times/times.md").read_text().splitlines()
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in table if line.startswith("| ")
             and not line.startswith("| Bench"))}


def test_table_of_times(tmp_path):
    done = run_times(tmp_path, "--benches", "macro", "fast")
    assert done.returncode == 0, done.stderr
    table = rows(tmp_path)
    assert list(table) == ["fast", "macro"]
    for name in table:
        own = float((tmp_path / "times" / name / "cpu.txt").read_text())
        exit_code, cpu, wall, budget, within = table[name]
        assert exit_code == "ran"
        assert own - 0.06 <= float(cpu) <= own + 0.5
        assert float(wall) >= 0.9 * float(cpu)
    assert table["macro"][3] == "900" and table["fast"][3] == "720"
    assert "commit" in (tmp_path / "times/times.md").read_text().splitlines()[0]


def test_missed_row_still_ran(tmp_path):
    done = run_times(tmp_path, "--benches", "missed")
    assert done.returncode == 0, done.stderr
    assert rows(tmp_path)["missed"][0] == "ran"


def test_failed_bench_fails(tmp_path):
    done = run_times(tmp_path, "--benches", "missed", "broken")
    assert done.returncode == 1
    assert rows(tmp_path)["broken"][0] == "failed"
    assert rows(tmp_path)["missed"][0] == "ran"


def test_unknown_bench_fails(tmp_path):
    done = run_times(tmp_path, "--benches", "nonesuch")
    assert done.returncode != 0
    assert "no bench nonesuch" in done.stderr
    assert not (tmp_path / "times/times.md").exists()


def test_samples_scale_the_budget(tmp_path):
    done = run_times(tmp_path, "--benches", "fast", "macro", "--samples", "2")
    assert done.returncode == 0, done.stderr
    table = rows(tmp_path)
    assert table["fast"][3] == "360" and table["macro"][3] == "900"
    assert "with --samples 2" in (tmp_path / "times/times.md").read_text()
