# Varactor netlist from its drawing: devices by the kit's KLayout deck, wiring by Magic

import os
import re
import subprocess
import sys
import klayout.db as db

CELL = "gazelle5_varactor"
PORTS = ["g", "vtune", "vss"]
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
WORK = os.path.join(ROOT, "build", "extract")


def run(command, log):
    with open(os.path.join(WORK, log), "w") as output:
        done = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"{command[0]} failed; see build/extract/{log}")


def flat():
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "layout", f"{CELL}.gds"))
    top = layout.cell(CELL)
    top.flatten(True)
    path = os.path.join(WORK, "flat.gds")
    layout.write(path)
    return path


def devices(gds):
    """The kit deck's devices: {"varicap": [(model, nets, sizes)], "other": [...]}."""
    netlist = os.path.join(WORK, "deck.cir")
    run(["klayout", "-b", "-r", os.path.join(KIT, "klayout", "tech", "lvs", "sg13g2.lvs"),
         "-rd", f"input={gds}", "-rd", f"topcell={CELL}", "-rd", f"target_netlist={netlist}",
         "-rd", f"report={os.path.join(WORK, 'deck.lvsdb')}", "-rd", "log=deck.log", "-rd", "run_mode=flat",
         "-rd", "thr=1", "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"], "deck.out")
    text = open(netlist).read().replace("\n+", " ")
    found = {"varicap": [], "other": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "CRM":
            continue
        models = [index for index, word in enumerate(words) if word in ("sg13_hv_svaricap", "cap_cmim", "rppd")]
        if not models:
            continue  # the ties, which are wires
        model = words[models[0]]
        nets = [net.replace("\\", "") for net in words[1:models[0]]]
        if model != "cap_cmim":
            nets[-1] = "vss"  # the bulk terminal, on the substrate that the ties hold at vss
        size = " ".join(word for word in words[models[0] + 1:] if word.split("=")[0] in ("w", "l", "Nx", "b"))
        found["varicap" if model == "sg13_hv_svaricap" else "other"].append((model, nets, size))
    return found


def wiring(gds):
    """Magic's capacitance between the labelled nets, with no resistance."""
    script = os.path.join(WORK, "extract.tcl")
    with open(script, "w") as tcl:
        tcl.write(f"crashbackups stop\ndrc off\ngds readonly true\ngds read {gds}\nload {CELL}\nselect top cell\n"
                  "extract do local\nextract no resistance\nextract do capacitance\nextract do coupling\nextract all\n"
                  "ext2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\n"
                  f"ext2spice -o magic.spice\nquit -noprompt\n")
    run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(KIT, "magic", "ihp-sg13g2.magicrc"), script], "magic.log")
    capacitors = {}
    for line in open(os.path.join(WORK, "magic.spice")).read().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] == "C":
            # Unlabelled pieces are floating fill and resistor bodies, taken as grounded.
            a, b = sorted(net if net in ("g", "well", "vtune", "vss") else "vss" for net in words[1:3])
            value = float(re.sub(r"f$", "e-15", words[3]))
            if a != b:
                capacitors[a, b] = capacitors.get((a, b), 0.0) + value
    return capacitors


def main():
    os.makedirs(WORK, exist_ok=True)
    gds = flat()
    found = devices(gds)
    capacitors = wiring(gds)
    if len(found["varicap"]) == 0 or not capacitors:
        sys.exit("no varicap or no wiring capacitance was extracted")

    # Cells keep the schematic's names, so that the decks' well-diode fix finds their models.
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    for index, (model, nets, size) in enumerate(found["varicap"], 1):
        lines.append(f"XV{index} {' '.join(nets)} {model} {size}")
    names = {"rppd": "XRW", "cap_cmim": "XCW"}
    for model, prefix in names.items():
        same = [(nets, size) for kind, nets, size in found["other"] if kind == model]
        for index, (nets, size) in enumerate(same, 1):
            lines.append(f"{prefix}{index} {' '.join(nets)} {model} {size}")
    for index, ((a, b), farads) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{index} {a} {b} {farads:.6g}")
    lines.append(f".ends {CELL}")
    with open(os.path.join(WORK, f"{CELL}.spice"), "w") as out:
        out.write(f"* {CELL}, extracted from build/layout/{CELL}.gds\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
