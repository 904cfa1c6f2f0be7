#!/usr/bin/env python3
"""CPU and wall time of each bench of the sign-off configuration, one corner, one run each."""

import argparse
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# core-minutes a corner or mismatch sample, from the plan's CPU budget
BUDGET_MINUTES = {"macro": 15}
DEFAULT_BUDGET_MINUTES = 3


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        sys.exit("times: not a git checkout, so the table can name no commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


def load(config):
    """Bench names, and the mismatch samples that the rows on each bench's figures ask for."""
    with open(config, "rb") as stream:
        top = tomllib.load(stream)
    specs = list(top.get("spec", []))
    for path in [top["include"]] if isinstance(top.get("include"), str) else top.get("include", []):
        with open(ROOT / path, "rb") as stream:
            specs += tomllib.load(stream).get("spec", [])
    samples = {}
    for spec in specs:
        bench = spec.get("figure", "").split(".")[0]
        samples[bench] = max(samples.get(bench, 1), int(spec.get("samples", 1)))
    return [bench["name"] for bench in top.get("bench", [])], samples


def outcome(code, log):
    """'ran' when the bench ran to its end, even if a row was missed; 'failed' otherwise."""
    rows = re.findall(r"(?m)^row \S+, (met|missed|not measured)\b", log)
    if code == 0 or (rows and "not measured" not in rows):
        return "ran"
    return "failed"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/gazelle5.toml")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--benches", nargs="+", help="these benches only (default: every bench of the configuration)")
    parser.add_argument("--out", default="build/times", help="folder for the runs and the table")
    parser.add_argument("--samples", type=int, help="this many mismatch samples in place of each row's")
    args = parser.parse_args()

    names, samples = load(ROOT / args.config)
    if not names:
        sys.exit(f"times: {args.config} lists no bench")
    for name in args.benches or []:
        if name not in names:
            sys.exit(f"times: {args.config} has no bench {name}")
    chosen = [name for name in names if name in (args.benches or names)]

    # the commit is read before the runs, which take minutes
    revision = commit()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for name in chosen:
        # Sequential on purpose: CPU time of the children is read before and after each run.
        before, start = children_cpu(), time.monotonic()
        with open(out / f"{name}.log", "w") as log:
            # one core, so that wall and CPU time compare and runs do not crowd the machine
            command = ["signoff", "sim", args.config, name, "--corner", args.corner, "-j", "1", "--out", str(out / name)]
            if args.samples is not None:
                command += ["--samples", str(args.samples)]
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        cpu, wall = children_cpu() - before, time.monotonic() - start
        count = samples.get(name, 1) if args.samples is None else min(samples.get(name, 1), max(args.samples, 1))
        budget = 60 * BUDGET_MINUTES.get(name, DEFAULT_BUDGET_MINUTES) * count
        status = outcome(done.returncode, (out / f"{name}.log").read_text(errors="replace"))
        rows.append((name, status, cpu, wall, budget))
        print(f"times: {name} {status}, {cpu:.1f} s CPU, {wall:.1f} s wall", flush=True)

    sampled = "" if args.samples is None else f" with --samples {args.samples}"
    lines = [f"Bench run times at {args.corner}, commit {revision}, one `signoff sim` run each{sampled}.", "",
             "| Bench | Run | CPU s | Wall s | Budget s | Within |", "|---|---|---|---|---|---|"]
    for name, status, cpu, wall, budget in rows:
        lines.append(f"| {name} | {status} | {cpu:.1f} | {wall:.1f} | {budget} | {'yes' if cpu <= budget else 'no'} |")
    table = "\n".join(lines) + "\n"
    (out / "times.md").write_text(table)
    print(table, end="")

    # A bench that did not run to its end has no meaningful time. A missed row is
    # the sign-off's business, not this table's.
    return 1 if any(status != "ran" for _, status, _, _, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
