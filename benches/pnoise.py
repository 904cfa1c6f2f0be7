#!/usr/bin/env python3
"""Gazelle5 phase noise at 1 MHz offset, an ESTIMATE from the ISF and .noise densities."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gazelle5 import MeasureError, noiseraw, wave, wrdata  # noqa: E402

# band code 1, tune fixed at every corner; 0.35 V gives about 5.0 GHz at typical
BAND1, BAND0 = 0, 1
TUNE = 0.35
OFFSET = 1e6

# injections into g: 10 fC triangles, about 2% of the tank charge
CHARGE = 10e-15
HALF_WIDTH = 5e-12
INJECTIONS = 16
SETTLE = 18e-9
PERIOD_GUESS = 200e-12
# 14 cycles and a golden-ratio fraction apart, so the phases spread over the cycle
# whatever the exact period
SPACING = (14 + 0.618) * PERIOD_GUESS
STEP = 2e-12

# q_max = C_NODE times half the swing. C_g is about 1 pF; q_max cancels in the
# estimate and only scales the printed gamma.
C_NODE = 1e-12

# iref steps for pushing, tune steps for K_vco
IREF = 100e-6
IREF_STEP = 5e-6
TUNE_STEP = 0.05
SHORT_STOP = 14e-9
SHORT_WINDOW = 4e-9

# devices by group; names are the instance paths of benches/macro_blocks.sp
CORE_GROUPS = {
    "m1": r"^n\.xcore\.xm1\.",
    "m2": r"^n\.xcore\.xm2\.",
    "coil": r"^r\.xcoil\.",
    "rb": r"^n\.xcore\.xrb\.",
    "varactor": r"^n\.xvar\.xv\d",
    "band": r"\.xband\.",
    "buffer": r"\.xbuf\.",
}
# The bench's iref mirror stands in for the PLL's bias generator, so it counts as bias.
BIAS_GROUPS = {"bias": r"\.xbias\.|^n\.xm(sink|ref)\."}
# Rloop and the well resistor act through K_vco, not as a current into g.
TUNE_GROUPS = {"tune": r"^rloop$|^n\.xvar\.xrw\."}
MOS_SOURCES = {"m1": "im1", "m2": "im2"}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|no such vector", re.I | re.M)


class BenchError(Exception):
    pass


def environment():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run it through signoff sim") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Path(header), Path(netlist), folder


def deck(title, header, netlist, lines, control, tune=TUNE):
    return "\n".join([
        f"* Gazelle5 phase noise: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param vtune={tune}",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/benches/macro_blocks.sp",
        "Vb1 band1 0 {" + f"{BAND1}*vdd" + "}",
        "Vb0 band0 0 {" + f"{BAND0}*vdd" + "}",
        *lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # kit varicap well diode, see the design notes
        "foreach copy $varwell",
        "  let cell = 1",
        "  while cell <= $varwell_cells",
        "    altermod $copy$&cell$varwell_suffix tlevc=1",
        "    let cell = cell + 1",
        "  end",
        "end",
        *control,
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text, outputs):
    """Run one deck with ngspice in batch mode; every output file must be there afterwards."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as stream:
        # the shared bench files include each other through $ROOT, which ngspice reads from the environment
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": str(ROOT)})
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR_LINE.search(text):
        found = ERROR_LINE.search(text)
        raise BenchError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}; see {log}")


# kick into g, as in the other benches
KICK = "Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)"
M1 = "@n.xcore.xm1.nsg13_lv_nmos"
M2 = "@n.xcore.xm2.nsg13_lv_pmos"
IDS = (f"let im1 = {M1}[ids]", f"let im2 = abs({M2}[ids])", f"let gm1 = {M1}[gm]", f"let gm2 = {M2}[gm]")
SAVE = f"save v(g) {M1}[ids] {M2}[ids] {M1}[gm] {M2}[gm]"


def injection_times():
    return SETTLE + SPACING * np.arange(INJECTIONS)


def isf_deck(header, netlist):
    peak = CHARGE / HALF_WIDTH
    points = ["0 0"]
    for time in injection_times():
        points += [f"{time - HALF_WIDTH:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + HALF_WIDTH:.6e} 0"]
    stop = injection_times()[-1] + SPACING
    lines = [KICK, "Iinj 0 g pwl(" + " ".join(points) + ")"]
    control = [SAVE, f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", *IDS, "wrdata isf.txt v(g) im1 im2 gm1 gm2"]
    return deck("ISF injections into g", header, netlist, lines, control), stop


def short_deck(header, netlist, name, tune=TUNE, iref=IREF):
    """Short transient for one frequency, with the op-point core current beside it."""
    lines = [KICK]
    control = [
        f"alter iref_in dc={iref:.6e}",
        "op",
        f"let icore = abs({M2}[ids])",
        f'echo "icore $&icore" > {name}_op.txt',
        "save v(g)",
        f"tran {STEP:.3e} {SHORT_STOP:.3e} 0 {STEP:.3e}",
        f"wrdata {name}.txt v(g)",
    ]
    return deck(name, header, netlist, lines, control, tune)


def noise_deck(header, netlist, f_osc):
    """Contributions into g at low frequency and at f_osc, and the densities on the
    nodes that set M2's gate and the varactor's well."""
    lines = ["Iprobe 0 g dc 0 ac 1"]
    control = [
        "set filetype=ascii",
        "op",
        *IDS,
        'echo "gm1 $&gm1" > noise_op.txt',
        'echo "gm2 $&gm2" >> noise_op.txt',
        "noise v(g) iprobe dec 10 1e4 1e8 1",
        "setplot noise1",
        "write noise_lf.raw",
        # A one-point sweep makes no integrated plot, so its spectrum stays the current plot.
        f"noise v(g) iprobe lin 1 {f_osc:.6e} {f_osc:.6e} 1",
        "write noise_hf.raw",
    ]
    for number, node in enumerate(("xcore.gp", "vbp", "xvar.well")):
        control += [f"noise v({node}) iprobe lin 1 {OFFSET:g} {OFFSET:g}", "let density = onoise_spectrum",
                    f'echo "{node.split(".")[-1]} $&density" {">" if number == 0 else ">>"} nodes.txt']
    return deck("noise contributions", header, netlist, lines, control)


def pairs(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}: line {line!r} is not 'name value'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path}: {words[1]!r} is not a number") from None
    return values


def frequency(path):
    table = wrdata.read(path)
    return wave.average_frequency(table.scale, table.real("v(g)"), SHORT_STOP - SHORT_WINDOW, None, min_cycles=10)


def noise_groups(folder):
    """Device contributions of the two .noise runs, summed by group: low frequency and f_osc."""
    low = noiseraw.read(folder / "noise_lf.raw")
    high = noiseraw.read(folder / "noise_hf.raw")
    patterns = CORE_GROUPS | BIAS_GROUPS | TUNE_GROUPS
    low_groups = noiseraw.group(noiseraw.contributions(low), patterns)
    high_groups = noiseraw.group(noiseraw.contributions(high), patterns)
    for source in ("m1", "m2", "rb", "coil"):
        if not (np.all(high_groups[source].total > 0) and np.all(low_groups[source].total > 0)):
            raise BenchError(f"{source} makes no noise in .noise; the kit's noise models are not active")
    return low.scale, low_groups, high_groups


def noise_columns(folder, name, frequency_low, low_groups, high_groups, f_osc, gm_ratio):
    """A noise file for the estimator: white referred into g at f_osc, flicker
    referred at low frequency, and the bias and tune lines at low frequency."""
    rows = np.append(frequency_low, f_osc)
    columns = {}
    for source in [*CORE_GROUPS, "other"]:
        ratio = gm_ratio.get(source, 1.0)
        white = high_groups[source].white[0] * ratio
        flicker = np.append(low_groups[source].flicker, 0.0) * ratio**2
        columns[source] = white + flicker
    for source in ("bias", "tune"):
        columns[source] = np.append(low_groups[source].total, low_groups[source].total[-1])
    path = folder / name
    wrdata.write(path, "frequency", rows, columns, digits=10)
    return path


def estimate(folder, name, noise_path, f_osc, pushing):
    command = [sys.executable, "-m", "gazelle5", "pnoise", "--isf", str(folder / "isf.txt"), "--node", "v(g)",
               "--inject-times", *(f"{time:.9e}" for time in injection_times()), "--charge", f"{CHARGE:g}",
               "--cnode", f"{C_NODE:g}", "--noise", str(noise_path), "--noise-unit", "psd",
               "--offset", f"{OFFSET:g}", "--f-white", f"{f_osc:.9e}",
               "--pushing", f"{pushing:.6e}", "--bias-noise", "bias"]
    for source in [*CORE_GROUPS, "other"]:
        command += ["--source", source, MOS_SOURCES.get(source, "none"), source]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        raise BenchError(f"the estimator failed: {last}")
    return done.stdout


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"the estimator printed {len(found)} lines of {name}")
    return float(found[0])


def main():
    header, netlist, folder = environment()

    # ISF and drain currents
    text, _ = isf_deck(header, netlist)
    run(folder, "isf", text, ["isf.txt"])
    record = wrdata.read(folder / "isf.txt")
    last = wave.cycles(record.scale, record.real("v(g)"), None, injection_times()[-1] + 4 * PERIOD_GUESS, None)
    if len(last) < 4:
        raise BenchError("the ISF run has fewer than 4 whole cycles after the last injection")
    f_osc = len(last) / (last.stop[-1] - last.start[0])

    # .noise at the op point
    run(folder, "noise", noise_deck(header, netlist, f_osc), ["noise_lf.raw", "noise_hf.raw", "noise_op.txt", "nodes.txt"])
    at_op = pairs(folder / "noise_op.txt")
    window = record.scale >= last.start[0]
    gm_ratio = {}
    for source, current in MOS_SOURCES.items():
        transconductance = "gm" + current[-1]
        if at_op[transconductance] <= 0:
            raise BenchError(f"{source} has no gm at the op point")
        peak = np.argmax(np.abs(record.real(current)) * window)
        gm_ratio[source] = float(record.real(transconductance)[peak]) / at_op[transconductance]

    # The estimator takes alpha as the drain current over its peak, so it needs the
    # density at the current peak. White noise is scaled with gm there, flicker with
    # gm squared. The op-point density unscaled gives the low side.
    frequency_low, low_groups, high_groups = noise_groups(folder)
    peak_path = noise_columns(folder, "noise_peak.txt", frequency_low, low_groups, high_groups, f_osc, gm_ratio)
    op_path = noise_columns(folder, "noise_at_op.txt", frequency_low, low_groups, high_groups, f_osc, {})

    # pushing and K_vco from short transients
    short = {}
    for name, tune, iref in (("iref_low", TUNE, IREF - IREF_STEP), ("iref_high", TUNE, IREF + IREF_STEP),
                             ("tune_low", TUNE - TUNE_STEP, IREF), ("tune_high", TUNE + TUNE_STEP, IREF)):
        run(folder, name, short_deck(header, netlist, name, tune, iref), [f"{name}.txt", f"{name}_op.txt"])
        short[name] = (frequency(folder / f"{name}.txt"), pairs(folder / f"{name}_op.txt")["icore"])
    (f_low, i_low), (f_high, i_high) = short["iref_low"], short["iref_high"]
    if i_high <= i_low:
        raise BenchError("the core current did not follow iref")
    pushing = (f_high - f_low) / (i_high - i_low)
    k_vco = (short["tune_high"][0] - short["tune_low"][0]) / (2 * TUNE_STEP)

    # estimator
    main_figures = estimate(folder, "estimate", peak_path, f_osc, pushing)
    low_side = estimate(folder, "estimate_at_op", op_path, f_osc, pushing)
    print(main_figures, end="")

    # bias and tune lines beside the estimate
    nodes = pairs(folder / "nodes.txt")
    index = int(np.argmin(np.abs(np.log(frequency_low / OFFSET))))
    figures = [
        ("pn_1mhz_op_density_dbc", figure(low_side, "pn_1mhz_dbc")),
        ("tune_v", TUNE),
        ("pushing_mhz_per_ma", pushing / 1e9),
        ("k_vco_mhz_per_v", k_vco / 1e6),
        ("gm_peak_over_op_m1", gm_ratio["m1"]),
        ("gm_peak_over_op_m2", gm_ratio["m2"]),
        ("bias_noise_pa", float(np.sqrt(low_groups["bias"].total[index])) * 1e12),
        ("gp_noise_nv", nodes["gp"] * 1e9),
        ("vbp_noise_nv", nodes["vbp"] * 1e9),
        ("well_noise_nv", nodes["well"] * 1e9),
        ("pn_tune_dbc", 10 * np.log10(k_vco**2 * nodes["well"] ** 2 / (2 * OFFSET**2))),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print("note: pn_1mhz_dbc and every pn_ figure are ESTIMATES from the ISF and .noise densities, "
          "not a periodic-noise analysis")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"pnoise bench: {error}", file=sys.stderr)
        sys.exit(1)
