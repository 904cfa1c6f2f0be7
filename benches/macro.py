#!/usr/bin/env python3
"""Gazelle5 macro woken from power-down by its sequencer, against a settled copy."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gazelle5 import MeasureError, deck, wave  # noqa: E402
from gazelle5.deck import VARWELL, band_sources  # noqa: E402
from gazelle5.deck import DeckError as BenchError  # noqa: E402

CODE = 1
TUNE = 0.6

# Integration of both decks, by sequencer view. Gear at 2 ps, as in the other benches,
# suits the RTL. With the routed logic it took over 20 minutes at slow, and the routed
# view integrates by the trapezoidal rule at up to 5 ps, with gmin at 1e-10 S and the
# operating point sent to gmin stepping at once (design notes, routed sequencer in the
# macro bench).
SETTINGS = {
    "rtl": {"step": 2e-12, "method": "gear", "options": ""},
    "routed": {"step": 5e-12, "method": "trap", "options": " gmin=1e-10 noopiter"},
}

# pd falls between two ref edges (ref rises at 1 ns + k 6.4 ns), and ready rises some
# 112 ns later, so the woken record stops a few ref cycles after that. The output is
# measured from the end of the specification's 100 ns wake-up on.
RELEASE = 10.325e-9
WAKE_STOP = 128e-9
OUT_START = RELEASE + 100e-9

# The settled copy starts from the operating point with pd and fast low, where the
# bias ends up once its 10 kHz filter has settled, and serves as the final value.
SETTLED_STOP = 200e-9
FINAL_START = 100e-9
# supply over the last five whole ref cycles
CURRENT_START, CURRENT_STOP = 167.4e-9, 199.4e-9
SUPPLIES = ("core", "buffer", "bias", "band", "clamp")


def sequencer_lines(view):
    if view == "routed":
        return [f".include {ROOT}/cells/gazelle5_seq.sp", f".include {ROOT}/build/flow/gazelle5_seq_logic.sp"]
    return [f".include {ROOT}/benches/seq_rtl.sp"]


def wake_deck(header, netlist, stdcells, view):
    settings = SETTINGS[view]
    build = [f"shell iverilog -g2012 -o gazelle5_seq.vvp {ROOT}/rtl/gazelle5_seq.sv"] if view == "rtl" else []
    return "\n".join([
        f"* Gazelle5 macro woken from power-down at band code {CODE} and tune {TUNE} V, {view} sequencer",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        f".param vtune={TUNE}",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/cells/gazelle5.sp",
        *sequencer_lines(view),
        f".include {ROOT}/benches/varwell.sp",
        f".option method={settings['method']}{settings['options']}",
        "Vmacro vdd vdd_macro 0",
        "Xmacro vdd_macro 0 iref vtune band1 band0 pd ref out ready gazelle5",
        "Cready ready 0 10f",
        *band_sources(CODE),
        "Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)",
        "Rref ref_source ref 50",
        f"Vpd pd_source 0 pwl(0 {{vdd}} {RELEASE - 25e-12:.6e} {{vdd}} {RELEASE + 25e-12:.6e} 0)",
        "Rpd pd_source pd 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set varwell = ( xmacro.xvar.xv )",
        *VARWELL,
        *build,
        "save v(pd) v(out) v(ready) i(vmacro)",
        f"tran {settings['step']:.3e} {WAKE_STOP:.3e} 0 {settings['step']:.3e}",
        "rusage all",
        "wrdata wake.txt v(out) v(ready) i(vmacro)",
        ".endc",
        ".end",
        "",
    ])


def settled_deck(header, netlist, view):
    settings = SETTINGS[view]
    currents = " ".join(f"i(vs_{block})" for block in SUPPLIES)
    return "\n".join([
        f"* Gazelle5 macro settled at band code {CODE} and tune {TUNE} V, no sequencer",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param vtune={TUNE}",
        f".option method={settings['method']}",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/benches/macro_blocks.sp",
        *band_sources(CODE),
        "Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *VARWELL,
        f"save v(out) {currents}",
        f"tran {settings['step']:.3e} {SETTLED_STOP:.3e} 0 {settings['step']:.3e}",
        "rusage all",
        f"wrdata settled.txt v(out) {currents}",
        ".endc",
        ".end",
        "",
    ])


def first_rise(t, y, level, after):
    rises = wave.crossings(t, y, level, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise BenchError(f"ready does not rise after {after * 1e9:g} ns")
    return float(rises[0])


def measure(wake_path, settled_path, vdd):
    woken = deck.record(wake_path, WAKE_STOP)
    settled = deck.record(settled_path, SETTLED_STOP)
    t, out = woken.scale, woken.real("v(out)")

    # final frequency and amplitude from the settled copy
    ts, settled_out = settled.scale, settled.real("v(out)")
    level = wave.mean_level(*wave.window(ts, settled_out, FINAL_START, None))
    final = wave.cycles(ts, settled_out, level, FINAL_START, None)
    f_final = len(final) / (final.stop[-1] - final.start[0])
    a_final = float(final.amplitude.mean())
    t_wake = wave.wake_time(wave.cycles(t, out, level), RELEASE, t[-1], f_final, a_final)

    # woken output after the specification's wake-up time
    found = wave.cycles(t, out, None, OUT_START, None)
    f_out = len(found) / (found.stop[-1] - found.start[0])
    t_ready = first_rise(t, woken.real("v(ready)"), vdd / 2, RELEASE)

    blocks = {block: wave.average(ts, settled.real(f"i(vs_{block})"), CURRENT_START, CURRENT_STOP) for block in SUPPLIES}
    return [
        ("f_out_ghz", f_out / 1e9),
        ("swing_pct", wave.swing_pct(found, vdd)),
        ("amplitude_v", float(found.amplitude.mean())),
        ("t_wake_ns", t_wake * 1e9),
        ("f_final_ghz", f_final / 1e9),
        ("a_final_v", a_final),
        ("ready_rise_ns", (t_ready - RELEASE) * 1e9),
        ("i_vdd_ma", sum(blocks.values()) * 1e3),
        *((f"i_{block}_ma", current * 1e3) for block, current in blocks.items()),
        ("i_wake_ma", wave.average(t, woken.real("i(vmacro)"), WAKE_STOP - 5 * 6.4e-9, WAKE_STOP) * 1e3),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequencer", choices=("routed", "rtl"), default="rtl",
                        help="the sequencer's routed netlist in kit cells, or its RTL through d_cosim")
    args = parser.parse_args()
    header, netlist, folder, vdd = deck.environment()

    jobs = [(folder / "wake", "wake", wake_deck(header, netlist, deck.stdcells(), args.sequencer), ["wake.txt"]),
            (folder / "settled", "settled", settled_deck(header, netlist, args.sequencer), ["settled.txt"])]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        for future in [pool.submit(deck.run, *job) for job in jobs]:
            future.result()

    try:
        figures = measure(folder / "wake" / "wake.txt", folder / "settled" / "settled.txt", vdd)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"macro bench: {error}", file=sys.stderr)
        sys.exit(1)
