"""Plot of out waking from power-down, from the macro bench's record.

Run on the macro bench's run folder at one corner, after `signoff sim` or a whole sign-off run.
The bench releases pd at 10.325 ns, and its command.log holds t_wake_ns.
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gazelle5 import wrdata  # noqa: E402

RELEASE = 10.325e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="the macro bench's run folder at one corner")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--label", required=True, help="corner and run, printed under the plot")
    parser.add_argument("--stop-ns", type=float, default=120.0)
    args = parser.parse_args()

    try:
        table = wrdata.read(args.folder / "wake" / "wake.txt")
        found = re.findall(r"^t_wake_ns = ([0-9.eE+-]+)$", (args.folder / "command.log").read_text(), re.M)
    except (wrdata.DataError, OSError) as error:
        sys.exit(f"wake_plot: {error}")
    if len(found) != 1:
        sys.exit(f"wake_plot: {args.folder / 'command.log'} holds {len(found)} t_wake_ns figures, one needed")
    wake_ns = float(found[0])
    time = table.scale
    out = table.real("v(out)")
    shown = time <= args.stop_ns * 1e-9

    figure, axis = plt.subplots(figsize=(7.0, 2.6), dpi=110)
    axis.plot(time[shown] * 1e9, out[shown], linewidth=0.4, color="tab:blue")
    axis.axvline(RELEASE * 1e9, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(RELEASE * 1e9 + wake_ns, color="tab:red", linestyle="--", linewidth=0.8)
    axis.text(RELEASE * 1e9 + 1, axis.get_ylim()[1] * 0.92, "pd falls", fontsize=7, color="grey")
    axis.text(RELEASE * 1e9 + wake_ns + 1, axis.get_ylim()[1] * 0.92, f"settled, {wake_ns:.1f} ns",
              fontsize=7, color="tab:red")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (V)")
    axis.set_xlim(0, args.stop_ns)
    axis.set_title(args.label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
