"""Plot of each band code's frequency at the ends of the tune range, from the tuning bench.

Run on the tuning bench's run folders (for example build/signoff/gazelle5/spec/tuning after a
sign-off run). The bench measures each code at tune 0.2 and 1.0 V only, so the lines join
two measured points and say nothing about the curve between them.
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("typical", "tab:blue"), ("slow", "tab:orange"), ("fast", "tab:green"))
FIGURE = re.compile(r"^f_b(\d)_t(\d)p(\d)_ghz = ([0-9.eE+-]+)$", re.M)


def points(log):
    found = {}
    for code, whole, tenths, value in FIGURE.findall(log.read_text()):
        found.setdefault(int(code), []).append((int(whole) + int(tenths) / 10, float(value)))
    if sorted(found) != [0, 1, 2, 3] or any(len(pairs) != 2 for pairs in found.values()):
        sys.exit(f"tuning_plot: {log} does not hold both tune ends of all four codes")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="the tuning bench's folder with one run folder a corner")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--label", required=True, help="the run, printed above the plot")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, colour in CORNERS:
        for code, pairs in sorted(points(args.folder / corner / "post.log").items()):
            tune, frequency = zip(*sorted(pairs))
            axis.plot(tune, frequency, marker="o", markersize=3, color=colour,
                      label=corner if code == 0 else None, linewidth=1)
            axis.text(tune[-1] + 0.01, frequency[-1], str(code), fontsize=6, color=colour, va="center")
    axis.axhspan(4.75, 5.25, color="grey", alpha=0.12, linewidth=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xlim(0.1, 1.1)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(args.label, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
