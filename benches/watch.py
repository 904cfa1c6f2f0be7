#!/usr/bin/env python3
"""Run a bench command and print how far the ngspice decks in its run folder have got.

signoff keeps a command bench's output until the bench ends, so the main job would
otherwise print nothing for minutes. Every deck NAME.sp under the folder with a tran
line is matched with its log NAME.log. ngspice in batch mode writes 'Reference value : T'
there as it goes, unless its init sets norefvalue, as signoff's does for the decks that
it runs. For those the report gives the CPU time of the deck's ngspice process instead,
read from /proc, and says when the deck has ended.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M | re.I)
REACHED = re.compile(r"Reference value\s*:\s*(\S+)")


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def ngspice_cpu(deck):
    """CPU seconds of the ngspice process running deck, or None if none is running."""
    tick = os.sysconf("SC_CLK_TCK")
    for proc in Path("/proc").glob("[0-9]*"):
        try:
            words = (proc / "cmdline").read_bytes().split(b"\0")
            names = [Path(word.decode(errors="replace")).name for word in words]
            if names[0] != "ngspice" or deck.name not in names[1:]:
                continue
            if Path(os.readlink(proc / "cwd")) != deck.parent.resolve():
                continue
            fields = (proc / "stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / tick
        except (OSError, ValueError, IndexError):
            continue
    return None


def progress(folder, cpu=ngspice_cpu):
    """(deck, simulated s or None, stop s, CPU s or None) for every transient deck in folder."""
    found = []
    for deck in sorted(folder.rglob("*.sp")):
        match = TRAN.search(deck.read_text(errors="replace"))
        log = deck.with_suffix(".log")
        if not match or not log.is_file():
            continue
        reached = REACHED.findall(log.read_text(errors="replace"))
        found.append((deck.stem, seconds(reached[-1]) if reached else None, seconds(match[1]), cpu(deck)))
    return found


def describe(name, reached, stop, cpu):
    """One deck's part of the report."""
    if reached is not None:
        return f"{name} {reached * 1e9:.0f} of {stop * 1e9:.0f} ns"
    if cpu is not None:
        return f"{name} running, {cpu:.0f} CPU-s"
    return f"{name} ended"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the bench's run folder")
    parser.add_argument("--every", type=float, default=30.0, help="seconds between reports")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- and the command to run")
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    start = time.monotonic()
    process = subprocess.Popen(command)
    while True:
        try:
            code = process.wait(args.every)
            break
        except subprocess.TimeoutExpired:
            pass
        decks = progress(args.folder)
        minutes = f"[{(time.monotonic() - start) / 60:4.1f} min]"
        if decks:
            print(f"{minutes} " + ", ".join(describe(*deck) for deck in decks), flush=True)
        else:
            print(f"{minutes} no deck started yet", flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
