"""Plot of the core's conductance against equations (1) and (4) of Cha and Lee.

Run after `signoff sim signoff/gazelle5.toml oneport --corner typical`. G_m0 is read from
the bench's log and L from the netlists it simulated (the coil plus the g wire). C_g follows
from the series resonance and R_s is the real part of the gate branch's impedance there,
so every loss on g counts.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from gazelle5 import oneport, wrdata

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def inductance(text, pattern, where):
    """The value of the one inductor line that pattern matches, in H."""
    found = re.findall(pattern + r"\s+([0-9.]+)([fpnu]?)\s*$", text, re.M | re.I)
    if len(found) != 1:
        sys.exit(f"oneport_plot: expected one inductor matching {pattern!r} in {where}, found {len(found)}")
    number, suffix = found[0]
    return float(number) * SCALE.get(suffix.lower(), 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="run folder of the oneport bench")
    parser.add_argument("png", help="output PNG")
    args = parser.parse_args()
    run = pathlib.Path(args.run)

    found = re.findall(r"^gm0_ms = ([-+0-9.eE]+)$", (run / "run.log").read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"oneport_plot: expected one gm0_ms line in {run / 'run.log'}, found {len(found)}")
    gm0 = float(found[0]) * 1e-3

    coil = inductance((run / "cells.spice").read_text(), r"^L1\s+d\s+mid", run / "cells.spice")
    wire = inductance((run / "run.sp").read_text(), r"^Lwg\s+g\s+gwire", run / "run.sp")
    total = coil + wire

    table = wrdata.read(run / "oneport.txt")
    f = table.scale
    y_core = table.complex("y_core")
    z_branch = table.complex("z_branch")
    result = oneport.analyse(f, y_core, z_branch, table.complex("y_total"))

    cg = 1 / ((2 * np.pi * result.f_sr) ** 2 * total)
    rs = float(np.interp(result.f_sr, f, np.real(z_branch)))
    oneport.plot(args.png, f[(f > 3e9) & (f < 7e9)], y_core[(f > 3e9) & (f < 7e9)],
                 gm0, total, cg, rs, result=result)
    print(f"gm0_ms = {gm0 * 1e3:.4g}")
    print(f"inductance_nh = {total * 1e9:.4g}")
    print(f"cg_ff = {cg * 1e15:.4g}")
    print(f"rs_ohm = {rs:.4g}")
    print(f"f_sr_ghz = {result.f_sr / 1e9:.5g}")
    print(f"f_peak_ghz = {result.f_peak / 1e9:.5g}")


if __name__ == "__main__":
    main()
