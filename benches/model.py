#!/usr/bin/env python3
"""Gazelle5 Verilog-A model fitted to the transistors and checked against them at tune 0.6 V."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gazelle5 import MeasureError, deck, wave, wrdata  # noqa: E402
from gazelle5.deck import VARWELL, band_sources  # noqa: E402
from gazelle5.deck import DeckError as BenchError  # noqa: E402

SOURCE = ROOT / "model" / "gazelle5.va"
CODES = (0, 1, 2, 3)
FIT_TUNES = (0.2, 0.4, 0.8, 1.0)
MID_TUNE = 0.6

# settled records, as in the tuning bench
STEP = 2e-12
SETTLED_STOP = 24e-9
HALF_CYCLES = 20
MAX_DRIFT = 1e6

# Wake-up of the whole macro at band code 1 and tune 0.6 V, pd released between two
# ref edges as in the macro bench. The record runs some 12 ns past ready's rise, about
# 112 ns after release. Its end serves as the final level, and the bias still drifts
# by a few mV there, so the frequency criterion of the wake time is loose.
WAKE_CODE = 1
RELEASE = 10.325e-9
WAKE_STOP = 135e-9
WAKE_HALF_CYCLES = 20
WAKE_MAX_DRIFT = 20e6
ENVELOPE_LOW, ENVELOPE_HIGH = 0.1, 0.9

# ref as in bench_pins' users: rising edges at 1 ns + k 6.4 ns
REF_DELAY = 1e-9
REF_PERIOD = 6.4e-9

# Supply current of the settled macro at band code 1 and tune 0.6 V, as the macro bench
# takes it from its settled copy: the block supplies over five whole ref cycles, once
# out has settled. The core current moves by up to 1.3% from one ref cycle to the next
# at fast, so the two cycles that a band record holds are too few.
SUPPLIES = ("i(vs_core)", "i(vs_buffer)", "i(vs_bias)", "i(vs_band)", "i(vs_clamp)")
ACTIVE_CYCLES = 5
ACTIVE_STOP = REF_DELAY + 7 * REF_PERIOD

# Power-down, ref and iref running. The operating point is already the power-down
# state (at fast the five-cycle mean stays within 0.1% from 1 ns to 1 us), so two ref
# cycles of settling do.
PDOWN_START = REF_DELAY + 2 * REF_PERIOD
PDOWN_CYCLES = 5

# records run on past the last ref cycle that they average
RECORD_MARGIN = 0.2e-9

# model-only runs
MODEL_STOP = 10e-9
MODEL_WAKE_STOP = 135e-9

ERROR_LINE = re.compile(deck.ERROR_LINE.pattern + r"|could not find", re.I | re.M)


def compile_model(folder):
    target = folder / "gazelle5.osdi"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}; see {folder / 'openvaf.log'}")
    return target


def run(folder, name, text, outputs):
    deck.run(folder, name, text, outputs, errors=ERROR_LINE)


def record_name(code, tune):
    return f"out_b{code}_t{tune:.1f}.txt"


# transistor decks

def band_deck(header, netlist, code):
    """Settled records of one band code at every tune point, each from its own operating point and a kick."""
    tunes = sorted((*FIT_TUNES, MID_TUNE))
    title = f"Gazelle5 model bench: band code {code} at tune {', '.join(f'{tune:g}' for tune in tunes)} V"
    return deck.settled_deck(title, header, netlist, code, [f"{tune:.1f}" for tune in tunes], "v(out)", "out",
                             STEP, SETTLED_STOP)


def wake_deck(header, netlist):
    """The whole macro woken from power-down, with the sequencer's RTL behind its kit edge cells.

    The fit needs the analog blocks in transistors, not the logic, and the routed logic's
    500 kit transistors cost some 11 to 14 CPU s a simulated ns here. The seq_routed
    bench simulates the routed logic.
    """
    return "\n".join([
        "* Gazelle5 model bench: macro woken from power-down at band code 1 and tune 0.6 V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{deck.stdcells()}"',
        ".param vtune=0.6",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/cells/gazelle5.sp",
        f".include {ROOT}/benches/seq_rtl.sp",
        f".include {ROOT}/benches/varwell.sp",
        "Xmacro vdd 0 iref vtune band1 band0 pd ref out ready gazelle5",
        "Cready ready 0 10f",
        *band_sources(WAKE_CODE),
        f"Vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:g} 50p 50p 3.15n {REF_PERIOD:g})",
        "Rref ref_source ref 50",
        f"Vpd pd_source 0 pwl(0 {{vdd}} {RELEASE - 25e-12:.6e} {{vdd}} {RELEASE + 25e-12:.6e} 0)",
        "Rpd pd_source pd 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set varwell = ( xmacro.xvar.xv )",
        *VARWELL,
        "shell iverilog -g2012 -o gazelle5_seq.vvp $ROOT/rtl/gazelle5_seq.sv",
        "save v(out) v(xmacro.g) v(pd) v(ready)",
        f"tran {STEP:.3e} {WAKE_STOP:.3e} 0 {STEP:.3e}",
        "wrdata wake.txt v(out) v(xmacro.g) v(pd) v(ready)",
        ".endc",
        ".end",
        "",
    ])


def active_deck(header, netlist):
    """The awake macro at band code 1 and tune 0.6 V: its bias operating point for the
    iref pin, then its supplies running from the operating point and a kick."""
    vectors = " ".join(["v(out)", *SUPPLIES])
    return "\n".join([
        "* Gazelle5 model bench: settled macro at band code 1 and tune 0.6 V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param vtune=0.6",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/benches/macro_blocks.sp",
        *band_sources(WAKE_CODE),
        "Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *VARWELL,
        "op",
        # the pin's current is the drain current of the bench's sink
        "let v_iref = v(iref)",
        "let v_supply = v(vdd)",
        "let i_iref = @n.xmsink.nsg13_lv_nmos[ids]",
        'echo "v_iref = $&v_iref"',
        'echo "v_supply = $&v_supply"',
        'echo "i_iref = $&i_iref"',
        f"save {vectors}",
        f"tran {STEP:.3e} {ACTIVE_STOP + RECORD_MARGIN:.4e} 0 {STEP:.3e}",
        f"wrdata active.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def pdown_deck(header, netlist):
    """The whole macro in power-down with ref and iref running.

    The routed logic stays in, because its leakage is a good part of the sleep
    current (some 390 nA of 1.29 uA at fast), and with its clock gated it costs little.
    """
    stop = PDOWN_START + PDOWN_CYCLES * REF_PERIOD
    return "\n".join([
        "* Gazelle5 model bench: macro in power-down, ref and iref running",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{deck.stdcells()}"',
        ".param vtune=0.6",
        f".include {ROOT}/benches/bench_pins.sp",
        f".include {ROOT}/cells/gazelle5.sp",
        f".include {ROOT}/cells/gazelle5_seq.sp",
        f".include {ROOT}/build/flow/gazelle5_seq_logic.sp",
        f".include {ROOT}/benches/varwell.sp",
        "Vmacro vdd vdd_macro 0",
        "Xmacro vdd_macro 0 iref vtune band1 band0 pd ref out ready gazelle5",
        "Cready ready 0 10f",
        *band_sources(WAKE_CODE),
        f"Vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:g} 50p 50p 3.15n {REF_PERIOD:g})",
        "Rref ref_source ref 50",
        "Vpd pd 0 {vdd}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set varwell = ( xmacro.xvar.xv )",
        *VARWELL,
        "save i(vmacro)",
        f"tran 20p {stop + RECORD_MARGIN:.4e} 0 1n",
        "wrdata pdown.txt i(vmacro)",
        ".endc",
        ".end",
        "",
    ])


# model decks

def model_card(parameters):
    return ".model gazelle5_fit gazelle5\n" + "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())


def model_deck(osdi, parameters, vdd, title, lines, control, sink):
    """The fitted model with the transistors' iref current drawn out of the pin, and a
    probe on vss that carries the supply current less the iref pin's."""
    return "\n".join([
        f"* Gazelle5 model bench: {title}",
        f".param vdd={vdd:g}",
        "Vdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        f"Isink iref 0 {sink:.6e}",
        f"Vtune vtune 0 {MID_TUNE:g}",
        "Vref ref 0 0",
        "Cout out 0 20f",
        "Cready ready 0 10f",
        "Nmacro vdd vss iref vtune band1 band0 pd ref out ready gazelle5_fit",
        model_card(parameters),
        *lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"pre_osdi {osdi}",
        *control,
        ".endc",
        ".end",
        "",
    ])


def model_mid_deck(osdi, parameters, vdd, sink):
    control = []
    for code in CODES:
        control += [f"alter vb1 dc={code // 2 * vdd:g}", f"alter vb0 dc={code % 2 * vdd:g}", "destroy all",
                    f"tran {STEP:.3e} {MODEL_STOP:.3e} 0 {STEP:.3e}",
                    f"wrdata model_b{code}.txt v(out) v(iref) i(vdd) i(vvss)"]
    lines = ["Vb1 band1 0 0", "Vb0 band0 0 0", "Vpd pd 0 0"]
    return model_deck(osdi, parameters, vdd, "every band code at tune 0.6 V", lines, control, sink)


def model_wake_deck(osdi, parameters, vdd, sink):
    lines = [*band_sources(WAKE_CODE),
             f"Vpd pd 0 pwl(0 {{vdd}} {RELEASE - 25e-12:.6e} {{vdd}} {RELEASE + 25e-12:.6e} 0)"]
    control = [f"tran {STEP:.3e} {MODEL_WAKE_STOP:.3e} 0 {STEP:.3e}",
               "wrdata model_wake.txt v(out) v(pd) v(ready) i(vvss)"]
    return model_deck(osdi, parameters, vdd, "woken from power-down at band code 1", lines, control, sink)


# measurements

def settled(path, stop, half_cycles=HALF_CYCLES, max_drift=MAX_DRIFT):
    """Settled frequency and swing of out over the last whole cycles of a record."""
    table = deck.record(path, stop)
    try:
        return wave.settled(table.scale, table.real("v(out)"), half_cycles, max_drift)
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None


def crossing_time(found, release, fraction, final):
    """Start of the first cycle after release from which every cycle holds fraction of final."""
    after = found.start >= release
    start, amplitude = found.start[after], found.amplitude[after]
    if len(start) == 0:
        raise BenchError("no whole cycle after the release")
    low = np.nonzero(amplitude < fraction * final)[0]
    first = low[-1] + 1 if len(low) else 0
    if first >= len(start):
        raise BenchError(f"the envelope does not hold {100 * fraction:g}% of its final value at the end of the record")
    return float(start[first])


def fit_wake(path, vdd):
    """Swing and duty of out, and the tank envelope's delay and time constant, from one wake-up."""
    table = wrdata.read(path)
    if table.scale[-1] < 0.999 * WAKE_STOP:
        raise BenchError(f"{path.name}: the record ends at {table.scale[-1]:.4g} s, short of {WAKE_STOP:g} s")
    t = table.scale
    try:
        tank = wave.settled(t, table.real("v(xmacro.g)"), WAKE_HALF_CYCLES, WAKE_MAX_DRIFT)
        out = wave.settled(t, table.real("v(out)"), WAKE_HALF_CYCLES, WAKE_MAX_DRIFT)
        tail = t[-1] - 2 * WAKE_HALF_CYCLES / out.frequency
        duty = wave.duty_pct(t, table.real("v(out)"), vdd / 2, tail, None)
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None

    # The 10 and 90% points of a first-order envelope lie ln 9 time constants apart,
    # and the 10% point lies ln(10/9) of one after the envelope starts.
    level = wave.mean_level(*wave.window(t, table.real("v(xmacro.g)"), tail, None))
    found = wave.cycles(t, table.real("v(xmacro.g)"), level)
    rise_low = crossing_time(found, RELEASE, ENVELOPE_LOW, tank.amplitude)
    rise_high = crossing_time(found, RELEASE, ENVELOPE_HIGH, tank.amplitude)
    if rise_high <= rise_low:
        raise BenchError(f"{path.name}: the tank envelope reaches 90% no later than 10%")
    tau_start = (rise_high - rise_low) / math.log(9)
    t_bias = rise_low - RELEASE - tau_start * math.log(10 / 9)
    if t_bias <= 0:
        raise BenchError(f"{path.name}: the tank envelope starts before pd is released")
    return {"swing": out.amplitude / vdd, "duty": duty / 100, "t_bias": t_bias, "tau_start": tau_start,
            "f_final": out.frequency, "a_final": out.amplitude, "tank_amplitude": tank.amplitude, "tail": tail}


def ref_cycles(stop, count):
    """Bounds of the last count whole ref cycles before stop."""
    last = math.floor((stop - REF_DELAY) / REF_PERIOD + 1e-9)
    if last < count:
        raise BenchError(f"a record to {stop:g} s holds fewer than {count} whole ref cycles")
    return [REF_DELAY + (last - count + index) * REF_PERIOD for index in range(count + 1)]


def fit_active(path, stop=ACTIVE_STOP):
    """Supply current of the settled macro: the block supplies over the last whole ref cycles,
    once out has settled as in the band records."""
    table = deck.record(path, stop, ["v(out)", *SUPPLIES])
    settled(path, stop)
    total = sum(table.real(vector) for vector in SUPPLIES)
    start, *_, end = ref_cycles(stop, ACTIVE_CYCLES)
    current = wave.average(table.scale, total, start, end)
    if current <= 0:
        raise BenchError(f"{path.name}: the supply current is {current:.4g} A, not positive")
    return current


def fit_powerdown(path):
    """Sleep current of the macro, averaged over whole ref cycles after the settling."""
    stop = PDOWN_START + PDOWN_CYCLES * REF_PERIOD
    table = deck.record(path, stop, ["i(vmacro)"])
    current = wave.average(table.scale, table.real("i(vmacro)"), PDOWN_START, stop)
    if current <= 0:
        raise BenchError(f"{path.name}: the power-down current is {current:.4g} A, not positive")
    return current


OP_LINE = re.compile(r"^(v_iref|v_supply|i_iref) = (\S+)\s*$", re.M)


def fit_iref(path):
    """The iref pin's resistance to vdd from the bias operating point, as the model's r_iref."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for name, value in OP_LINE.findall(text):
        if name in found:
            raise BenchError(f"{path.name}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{path.name}: {name} = {value} is not a number") from None
    missing = [name for name in ("v_iref", "v_supply", "i_iref") if name not in found]
    if missing:
        raise BenchError(f"{path.name}: no {', '.join(missing)} in the operating point")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"{path.name}: the operating point holds a NaN or infinite value")
    if found["i_iref"] <= 0:
        raise BenchError(f"{path.name}: the iref pin's current is {found['i_iref']:.4g} A, not drawn out of the pin")
    drop = found["v_supply"] - found["v_iref"]
    if drop <= 0:
        raise BenchError(f"{path.name}: the iref pin sits at {found['v_iref']:.4g} V, not below vdd")
    return {"r_iref": drop / found["i_iref"], "v_iref": found["v_iref"], "i_iref": found["i_iref"]}


def fit_ready(path, vdd, stop):
    """Delay from pd falling to ready rising, each at half supply."""
    table = deck.record(path, stop, ["v(pd)", "v(ready)"])
    t, pd, ready = table.scale, table.real("v(pd)"), table.real("v(ready)")
    half = vdd / 2
    falls = wave.crossings(t, pd, half, "fall")
    if len(falls) != 1 or wave.crossings(t, pd, half, "rise").size:
        raise BenchError(f"{path.name}: pd crosses half supply {len(falls)} times falling; one release is needed")
    release = falls[0]
    if np.any(ready[t <= release] >= half):
        raise BenchError(f"{path.name}: ready is high before pd is released")
    rises = wave.crossings(t, ready, half, "rise")
    if len(rises) == 0:
        raise BenchError(f"{path.name}: ready does not rise within the record")
    if len(rises) > 1 or wave.crossings(t, ready, half, "fall").size:
        raise BenchError(f"{path.name}: ready crosses half supply more than once")
    return float(rises[0] - release)


def fit_edge(path, start):
    """Mean 20 to 80% edge of out from start to the end of the record, as the model's t_edge."""
    table = wrdata.read(path)
    try:
        found = wave.edges(table.scale, table.real("v(out)"), start)
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None
    return {"t_edge": 0.5 * (found.rise + found.fall), "t_rise": found.rise, "t_fall": found.fall}


def wake_time(path, f_final, a_final):
    table = wrdata.read(path)
    found = wave.cycles(table.scale, table.real("v(out)"))
    try:
        return wave.wake_time(found, RELEASE, table.scale[-1], f_final, a_final, freq_tol=0.01)
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None


def fit_tuning(code, frequencies):
    """Cubic in tune about MID_TUNE through the four fit points of one band code."""
    x = np.array(FIT_TUNES) - MID_TUNE
    f = np.array([frequencies[tune] for tune in FIT_TUNES])
    # The records settle to MAX_DRIFT, so a smaller rise can't be told from settling.
    if np.any(np.diff(f) <= MAX_DRIFT):
        raise BenchError(f"band {code}: frequency does not rise by more than {MAX_DRIFT / 1e6:g} MHz at each "
                         f"step of the fit points ({', '.join(f'{value / 1e9:.5g}' for value in f)} GHz)")
    cubic, quadratic, linear, constant = np.polyfit(x, f, 3)
    return {f"f0_{code}": constant, f"kvco_{code}": linear, f"kvco2_{code}": quadratic, f"kvco3_{code}": cubic}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at a time, one thread and folder each")
    args = parser.parse_args()
    header, netlist, folder, vdd = deck.environment()
    osdi = compile_model(folder)

    # transistors: the wake-up, one folder a band code, the bias and the power-down
    jobs = [(folder / "wake", "wake", wake_deck(header, netlist), ["wake.txt", "gazelle5_seq.vvp"])]
    jobs += [(folder / f"band{code}", f"band{code}", band_deck(header, netlist, code),
              [record_name(code, tune) for tune in (*FIT_TUNES, MID_TUNE)]) for code in CODES]
    jobs += [(folder / "active", "active", active_deck(header, netlist), ["active.txt"]),
             (folder / "pdown", "pdown", pdown_deck(header, netlist), ["pdown.txt"])]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        for future in [pool.submit(run, *job) for job in jobs]:
            future.result()

    # fit
    parameters = {"tune_centre": MID_TUNE, "tune_low": min(FIT_TUNES), "tune_high": max(FIT_TUNES)}
    measured = {}
    for code in CODES:
        measured[code] = {tune: settled(folder / f"band{code}" / record_name(code, tune), SETTLED_STOP)
                          for tune in (*FIT_TUNES, MID_TUNE)}
        parameters |= fit_tuning(code, {tune: found.frequency for tune, found in measured[code].items()})
    wake_record = folder / "wake" / "wake.txt"
    wake = fit_wake(wake_record, vdd)
    parameters |= {name: wake[name] for name in ("swing", "duty", "t_bias", "tau_start")}
    edge = fit_edge(wake_record, wake["tail"])
    parameters["t_edge"] = edge["t_edge"]
    parameters["t_ready"] = fit_ready(wake_record, vdd, WAKE_STOP)

    # Supplies. The model draws the iref pin's current from vdd through r_iref, so
    # i_active leaves it out. Asleep the pin is cut, and its leakage stays in i_powerdown.
    iref = fit_iref(folder / "active" / "active.log")
    i_vdd = fit_active(folder / "active" / "active.txt")
    parameters["i_active"] = i_vdd - iref["i_iref"]
    parameters["i_powerdown"] = fit_powerdown(folder / "pdown" / "pdown.txt")
    parameters["r_iref"] = iref["r_iref"]
    (folder / "gazelle5_fit.model").write_text(model_card(parameters) + "\n")

    # model against transistors, with the pin's current as the transistors drew it
    model_folder = folder / "model"
    run(model_folder, "model_mid", model_mid_deck(osdi, parameters, vdd, iref["i_iref"]),
        [f"model_b{code}.txt" for code in CODES])
    run(model_folder, "model_wake", model_wake_deck(osdi, parameters, vdd, iref["i_iref"]), ["model_wake.txt"])
    figures = []
    errors = {}
    for code in CODES:
        model = settled(model_folder / f"model_b{code}.txt", MODEL_STOP).frequency
        transistors = measured[code][MID_TUNE].frequency
        errors[code] = 100 * abs(model / transistors - 1)
        figures += [(f"mid_error_pct_b{code}", errors[code]), (f"f_mid_ghz_b{code}", transistors / 1e9),
                    (f"f_model_ghz_b{code}", model / 1e9), (f"kvco_mhz_per_v_b{code}", parameters[f"kvco_{code}"] / 1e6)]
    wake_transistors = wake_time(folder / "wake" / "wake.txt", wake["f_final"], wake["a_final"])
    model_final = settled(model_folder / "model_wake.txt", MODEL_WAKE_STOP, WAKE_HALF_CYCLES)
    wake_model = wake_time(model_folder / "model_wake.txt", model_final.frequency, model_final.amplitude)

    # model's pins and edges: awake in band code 1's record, asleep before the release
    mid_record = model_folder / f"model_b{WAKE_CODE}.txt"
    awake = deck.record(mid_record, MODEL_STOP, ["i(vdd)", "v(iref)"])
    start, end = ref_cycles(MODEL_STOP, 1)
    i_vdd_model = -wave.average(awake.scale, awake.real("i(vdd)"), start, end)
    v_iref_model = wave.average(awake.scale, awake.real("v(iref)"), start, end)
    edge_model = fit_edge(mid_record, MODEL_STOP / 2)
    asleep = deck.record(model_folder / "model_wake.txt", MODEL_WAKE_STOP, ["i(vvss)"])
    i_powerdown_model = wave.average(asleep.scale, asleep.real("i(vvss)"), *ref_cycles(RELEASE, 1))
    t_ready_model = fit_ready(model_folder / "model_wake.txt", vdd, MODEL_WAKE_STOP)

    drift = max(abs(found.drift) for points in measured.values() for found in points.values())
    figures = [("mid_error_pct", max(errors.values())), *figures,
               ("swing_pct", 100 * wake["swing"]), ("duty_pct", 100 * wake["duty"]),
               ("tank_amplitude_v", wake["tank_amplitude"]), ("t_bias_ns", wake["t_bias"] * 1e9),
               ("tau_start_ns", wake["tau_start"] * 1e9), ("t_wake_transistor_ns", wake_transistors * 1e9),
               ("t_wake_model_ns", wake_model * 1e9),
               ("t_ready_ns", parameters["t_ready"] * 1e9), ("t_ready_model_ns", t_ready_model * 1e9),
               ("t_edge_ps", edge["t_edge"] * 1e12), ("t_rise_ps", edge["t_rise"] * 1e12),
               ("t_fall_ps", edge["t_fall"] * 1e12), ("t_edge_model_ps", edge_model["t_edge"] * 1e12),
               ("i_vdd_ma", i_vdd * 1e3), ("i_vdd_model_ma", i_vdd_model * 1e3),
               ("i_active_ma", parameters["i_active"] * 1e3), ("i_iref_ua", iref["i_iref"] * 1e6),
               ("i_powerdown_ua", parameters["i_powerdown"] * 1e6), ("i_powerdown_model_ua", i_powerdown_model * 1e6),
               ("r_iref_kohm", parameters["r_iref"] / 1e3), ("v_iref_v", iref["v_iref"]),
               ("v_iref_model_v", v_iref_model), ("settle_drift_mhz", drift / 1e6)]
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
