#!/usr/bin/env python3
"""Run a bench command and print how far the ngspice decks in its run folder have got.

signoff keeps a command bench's output until the bench ends, so the main job would
otherwise print nothing for minutes. Every deck NAME.sp under the folder with a tran
line is matched with its log NAME.log, where ngspice in batch mode writes
'Reference value : T' as it goes.
"""

import argparse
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


def progress(folder):
    """(deck, simulated s, stop s) for every transient deck in folder."""
    found = []
    for deck in sorted(folder.rglob("*.sp")):
        match = TRAN.search(deck.read_text(errors="replace"))
        log = deck.with_suffix(".log")
        if not match or not log.is_file():
            continue
        reached = REACHED.findall(log.read_text(errors="replace"))
        found.append((deck.stem, seconds(reached[-1]) if reached else 0.0, seconds(match[1])))
    return found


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
        if decks:
            parts = [f"{name} {reached * 1e9:.0f} of {stop * 1e9:.0f} ns" for name, reached, stop in decks]
            print(f"[{(time.monotonic() - start) / 60:4.1f} min] " + ", ".join(parts), flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
