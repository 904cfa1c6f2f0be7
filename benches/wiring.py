#!/usr/bin/env python3
"""Effective wiring resistance of each current and RF path of the drawn MOS cells.

A command bench of the wired configuration: it reads the cells' resistance-extracted
netlists from $SIGNOFF_NETLIST and prints, for every path of gazelle5/wiring.py, the
series resistance from a device group's terminals to its port, as NAME_ohm. The
extraction is Magic's at one sheet resistance, so every corner prints the same table.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gazelle5 import MeasureError, wiring  # noqa: E402


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("wiring: SIGNOFF_NETLIST is not set; run me as a command bench of signoff")
    text = Path(netlist).read_text()
    try:
        for cell in wiring.CELLS:
            for path, ohms in wiring.table(text, cell):
                print(f"{path.name}_ohm = {ohms:.4g}")
    except MeasureError as error:
        sys.exit(f"wiring: {error}")


if __name__ == "__main__":
    main()
