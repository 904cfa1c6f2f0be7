"""ngspice decks that a command bench writes and runs in batch mode."""

import os
import re
import resource
import subprocess
from pathlib import Path

from gazelle5 import wrdata

ROOT = Path(__file__).resolve().parents[1]

# log lines that mean the run did not do what the deck asked
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|no such vector", re.I | re.M)

# kit varicap well diode: tlevc re-applied after every reset (design notes)
VARWELL = [
    "foreach copy $varwell",
    "  let cell = 1",
    "  while cell <= $varwell_cells",
    "    altermod $copy$&cell$varwell_suffix tlevc=1",
    "    let cell = cell + 1",
    "  end",
    "end",
]


class DeckError(Exception):
    pass


def stdcells():
    """The kit's standard-cell SPICE, for the decks that place the sequencer's kit cells."""
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def record(path, stop, vectors=()):
    """A wrdata record that reaches stop and holds every vector."""
    table = wrdata.read(path)
    if table.scale[-1] < 0.999 * stop:
        raise DeckError(f"{path.name}: the record ends at {table.scale[-1]:.4g} s, short of {stop:g} s")
    for vector in vectors:
        table.real(vector)
    return table


def environment():
    """The corner's model header, the cells' netlist, the run folder and vdd, from signoff."""
    try:
        header, netlist, folder, vdd = (os.environ[name] for name in
                                        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set; run it through signoff sim") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Path(header), Path(netlist), folder, float(vdd)


def print_figures(figures):
    """Print each figure as signoff reads it, then the CPU seconds of the bench and its runs."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [*figures, ("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(folder, name, text, outputs, errors=ERROR_LINE):
    """Run one deck in folder; every output file must be there afterwards."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as stream:
        # The shared bench files include each other through $ROOT, which ngspice reads from the
        # environment. Unbuffered, the log shows how far the run has got (benches/watch.py).
        done = subprocess.run(["stdbuf", "-o0", "ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": str(ROOT)})
    found = errors.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise DeckError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); "
                        f"see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise DeckError(f"{name}: ngspice wrote no {output}; see {log}")


def band_sources(code):
    """The two band pins of a band code, at the corner's vdd."""
    return ["Vb1 band1 0 {" + f"{code // 2}*vdd" + "}", "Vb0 band0 0 {" + f"{code % 2}*vdd" + "}"]


def settled_deck(title, header, netlist, code, tunes, vector, prefix, step, stop):
    """Records of one band code at each tune (given as printed), each from its own
    operating point and a kick into g, in files PREFIX_bCODE_tTUNE.txt."""
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param vtune=0.6",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/benches/macro_blocks.sp",
        *band_sources(code),
        "Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vector}",
        f"foreach tune {' '.join(tunes)}",
        "  alterparam vtune=$tune",
        "  reset",
        *(f"  {line}" for line in VARWELL),
        # A failed tran would leave the last pass's vectors in place. Destroying them
        # first makes wrdata fail instead of writing a neighbour's record.
        "  destroy all",
        f"  tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"  wrdata {prefix}_b{code}_t{{$tune}}.txt {vector}",
        "end",
        ".endc",
        ".end",
        "",
    ])
