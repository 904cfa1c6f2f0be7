"""Command line for the bench measurements: python3 -m gazelle5 COMMAND ..."""

import argparse
import re
import sys

import numpy as np

from gazelle5 import MeasureError, loopgain, oneport, pnoise, probes, tuning, wave, wrdata

WRDATA = ("Input files are ngspice wrdata files written after 'set wr_singlescale' and "
          "'set wr_vecnames': one header line of vector names, then numeric columns with "
          "the scale (time or frequency) first. A complex vector takes two columns of the "
          "same name (real, imaginary). Figures are printed as 'name = number'; any "
          "failure exits non-zero.")


def output(figures):
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


# waveform commands

def run_wave(args):
    table = wrdata.read(args.file)
    t, v = table.scale, table.real(args.vector)
    found = wave.cycles(t, v, args.level, args.start, args.stop)
    if len(found) < args.min_cycles:
        raise MeasureError(f"{len(found)} whole cycles in the window, at least {args.min_cycles} needed")
    figures = [
        ("f_out_ghz", len(found) / (found.stop[-1] - found.start[0]) / 1e9),
        ("amplitude_v", float(found.amplitude.mean())),
        ("level_v", found.level),
        ("cycles", len(found)),
    ]
    if args.vdd is not None:
        figures.append(("swing_pct", wave.swing_pct(found, args.vdd)))
    return figures


def run_duty(args):
    table = wrdata.read(args.file)
    threshold = args.threshold if args.threshold is not None else args.vdd / 2
    duty = wave.duty_pct(table.scale, table.real(args.vector), threshold, args.start, args.stop, args.min_cycles)
    return [("duty_pct", duty)]


def run_wake(args):
    table = wrdata.read(args.file)
    t, v = table.scale, table.real(args.vector)
    level = args.level
    if args.final is not None:
        settled = wrdata.read(args.final)
        ts, vs = settled.scale, settled.real(args.final_vector or args.vector)
        start = args.final_start if args.final_start is not None else 0.5 * (ts[0] + ts[-1])
        if level is None:
            level = wave.mean_level(*wave.window(ts, vs, start, args.final_stop))
        final = wave.cycles(ts, vs, level, start, args.final_stop)
        if len(final) < args.min_settled:
            raise MeasureError(f"settled run has {len(final)} whole cycles in its window, {args.min_settled} needed")
        f_final = len(final) / (final.stop[-1] - final.start[0])
        a_final = float(final.amplitude.mean())
    else:
        f_final, a_final = args.f_final, args.a_final
    if level is None:
        level = wave.mean_level(*wave.window(t, v, args.release, None))

    found = wave.cycles(t, v, level)
    wake = wave.wake_time(found, args.release, t[-1], f_final, a_final,
                          args.freq_tol, args.amp_frac, args.min_settled)
    return [("t_wake_ns", wake * 1e9), ("f_final_ghz", f_final / 1e9), ("a_final_v", a_final)]


# small-signal commands

def run_oneport(args):
    table = wrdata.read(args.file)
    f = table.scale
    if args.core is not None:
        y_core = table.complex(args.core)
    else:
        y_core = table.complex(args.core_current) / table.complex(args.core_voltage)

    branch = wrdata.read(args.branch_file) if args.branch_file else table
    if args.branch_z is not None:
        z_branch = branch.complex(args.branch_z)
    else:
        z_branch = branch.complex(args.branch_voltage) / branch.complex(args.branch_current)

    if args.total is not None:
        y_total = table.complex(args.total)
    else:
        y_total = y_core + 2j * np.pi * f * args.cd

    result = oneport.analyse(f, y_core, z_branch, y_total, branch.scale)
    if args.plot:
        model = (args.gm0, args.inductance, args.cg, args.rs)
        if any(value is None for value in model):
            raise MeasureError("--plot needs --gm0, --inductance, --cg and --rs")
        oneport.plot(args.plot, f, y_core, *model, result=result)
    return [
        ("f_peak_ghz", result.f_peak / 1e9),
        ("g_peak_ms", result.g_peak * 1e3),
        ("f_sr_ghz", result.f_sr / 1e9),
        ("f_osc_ghz", result.f_osc / 1e9),
        ("peak_ratio", result.peak_ratio),
        ("osc_ratio", result.osc_ratio),
    ]


def run_loopgain(args):
    if len(args.files) % 2:
        raise MeasureError("files must come in pairs: voltage run, current run")
    results = []
    for voltage_file, current_file in zip(args.files[::2], args.files[1::2]):
        voltage = wrdata.read(voltage_file)
        current = wrdata.read(current_file)
        results.append(loopgain.measure(voltage.scale, voltage.complex(args.vx), voltage.complex(args.vy),
                                        current.scale, current.complex(args.ix), current.complex(args.iy),
                                        args.fmin, args.fmax))
    figures = []
    for number, result in enumerate(results, start=1):
        figures += [(f"loop_gain_run{number}", result.gain), (f"f_zero_ghz_run{number}", result.frequency / 1e9)]
    index, result = loopgain.worst(results)
    figures += [("loop_gain", result.gain), ("f_zero_ghz", result.frequency / 1e9), ("worst_run", index + 1)]
    return figures


def tune_label(tune):
    return f"{tune:.1f}".replace(".", "p").replace("-", "m")


def run_tuning(args):
    bands = {}
    for path in args.tables:
        table = wrdata.read(path, min_rows=1, monotonic=False)
        codes = table.real("band")
        frequency = table.real("frequency")
        if "tune" in table:
            tune = table.real("tune")
            for code in np.unique(codes):
                points = tune[codes == code]
                for end in args.tune_ends:
                    if not np.any(np.abs(points - end) < 1e-3):
                        raise MeasureError(f"{path}: band {code:g} has no point at tune {end} V")
        for code, value in zip(codes, frequency):
            bands.setdefault(f"{code:g}", []).append(value)
    for code, *points in args.band or []:
        try:
            bands.setdefault(code, []).extend(float(point) for point in points)
        except ValueError as error:
            raise MeasureError(f"band {code}: {error}") from error

    # settled end of each transient record
    records = []
    for code, tune, path in args.record or []:
        try:
            tune = float(tune)
        except ValueError:
            raise MeasureError(f"record {path}: tune {tune!r} is not a number") from None
        table = wrdata.read(path)
        try:
            found = wave.settled(table.scale, table.real(args.vector), args.half_cycles, args.max_drift * 1e6,
                                 args.max_amplitude_change / 100, args.min_amplitude)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        bands.setdefault(code, []).append(found.frequency)
        records.append((code, tune, found))
    for code in dict.fromkeys(code for code, _, _ in records):
        for end in args.tune_ends:
            if not any(other == code and abs(tune - end) < 1e-3 for other, tune, _ in records):
                raise MeasureError(f"band {code} has no record at tune {end} V")

    result = tuning.coverage(bands, *args.target)
    figures = [
        ("low_ghz", result.low / 1e9),
        ("high_ghz", result.high / 1e9),
        ("gap_mhz", result.gap / 1e6),
        ("bands", len(bands)),
    ]
    if len(bands) > 1:
        figures.append(("overlap_min_pct", tuning.overlap(bands)))
    if records:
        for code, tune, found in records:
            figures += [(f"f_b{code}_t{tune_label(tune)}_ghz", found.frequency / 1e9),
                        (f"g_amp_b{code}_t{tune_label(tune)}_v", found.amplitude)]
        figures += [("g_amp_min_v", min(found.amplitude for _, _, found in records)),
                    ("settle_drift_mhz", max(abs(found.drift) for _, _, found in records) / 1e6)]
    return figures


# phase noise estimate

def offset_label(offset):
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if offset >= scale and float(offset / scale).is_integer():
            return f"{int(offset / scale)}{unit}"
    return f"{offset:g}hz".replace(".", "p")


def run_pnoise(args):
    print("gazelle5 pnoise: phase noise ESTIMATE from the ISF and .noise densities", file=sys.stderr)
    if (args.pushing is None) != (args.bias_noise is None):
        raise MeasureError("--pushing and --bias-noise go together")
    if args.pushing is None and not args.no_bias:
        raise MeasureError("give --pushing and --bias-noise, or --no-bias to leave the bias path out")
    for name, _, _ in args.source:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasureError(f"source name {name!r} must be lower case letters, digits and underscores")

    record = wrdata.read(args.isf)
    t, v = record.scale, record.real(args.node)
    if args.inject is not None:
        times, charges = pnoise.find_pulses(t, record.real(args.inject))
    else:
        if args.charge is None:
            raise MeasureError("--inject-times needs --charge")
        times = np.array(sorted(args.inject_times))
        charges = np.full(len(times), args.charge)
    if args.qmax is not None:
        q_max = args.qmax
    else:
        before = wave.cycles(t, v, args.level, None, times[0])
        if len(before) < 1:
            raise MeasureError("no whole cycle before the first injection to take q_max from")
        q_max = args.cnode * 0.5 * float(before.amplitude.mean())
    shape = pnoise.isf(t, v, times, charges, q_max, args.level, args.skip, args.fit)

    currents = wrdata.read(args.currents) if args.currents else record
    noise = wrdata.read(args.noise)
    figures = [
        ("f_osc_ghz", 1e-9 / shape.period),
        ("injections", len(shape.phase)),
        ("gamma_rms", shape.rms),
        ("gamma_dc", shape.dc),
        ("q_max_fc", q_max * 1e15),
        ("fit_residual_fs", shape.residual * 1e15),
    ]

    core = 0.0
    for name, current, column in args.source:
        if current.lower() == "none":
            alpha = np.ones(pnoise.GRID)
        else:
            alpha = pnoise.nmf(currents.scale, currents.real(args.node), currents.real(current),
                               args.level, args.alpha_cycles)
        spectrum = noise.real(column)
        white = pnoise.density(noise.scale, spectrum, args.f_white, args.noise_unit)
        flicker = pnoise.split_density(pnoise.density(noise.scale, spectrum, args.offset, args.noise_unit), white)
        result = pnoise.source_noise(shape, alpha, white, flicker, args.offset)
        core += result.level
        figures += [
            (f"gamma_eff_rms_{name}", result.gamma_eff_rms),
            (f"gamma_eff_dc_{name}", result.gamma_eff_dc),
            (f"corner_1f3_{name}_khz", result.corner_1f3 / 1e3),
            (f"pn_core_{name}_dbc", pnoise.dbc(result.level)),
        ]
    figures.append(("pn_core_dbc", pnoise.dbc(core)))

    total = core
    if args.pushing is not None:
        bias_density = pnoise.density(noise.scale, noise.real(args.bias_noise), args.offset, args.noise_unit)
        bias = pnoise.bias_noise(args.pushing, bias_density, args.offset)
        total += bias
        figures.append(("pn_bias_dbc", pnoise.dbc(bias)))
    figures.append((f"pn_{offset_label(args.offset)}_dbc", pnoise.dbc(total)))
    return figures


# device names for the benches

def run_probes(args):
    try:
        with open(args.netlist) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {args.netlist}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{args.netlist} is not a text netlist") from None
    if args.buffer:
        resistor = probes.feedback_resistor(text, args.cell or "gazelle5_buffer")
        print(probes.resistor_control(resistor, args.prefix or "xbuf"), end="")
    else:
        print(probes.control(probes.core(text, args.cell or "gazelle5_core"), args.prefix or "xcore"), end="")
    return []


# argument parsing

def parser():
    top = argparse.ArgumentParser(prog="python3 -m gazelle5", description=WRDATA)
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, summary, handler, epilog=None):
        sub = commands.add_parser(name, help=summary, description=f"{summary}. {WRDATA}", epilog=epilog)
        sub.set_defaults(handler=handler)
        return sub

    def window(sub):
        sub.add_argument("--start", type=float, help="start of the window in s (default: record start)")
        sub.add_argument("--stop", type=float, help="end of the window in s (default: record end)")

    sub = command("wave", "Average frequency, amplitude and swing over whole cycles", run_wave,
                  "Prints f_out_ghz, amplitude_v (mean peak-to-peak), level_v, cycles and, with --vdd, "
                  "swing_pct (smallest peak-to-peak of any cycle in % of vdd).")
    sub.add_argument("file", help="transient wrdata file")
    sub.add_argument("--vector", required=True, help="node voltage, for example v(out)")
    window(sub)
    sub.add_argument("--level", type=float, help="crossing level in V (default: mean over whole cycles)")
    sub.add_argument("--vdd", type=float, help="supply in V, for swing_pct")
    sub.add_argument("--min-cycles", type=int, default=3, help="fewest whole cycles accepted (default 3)")

    sub = command("duty", "Duty cycle over whole cycles", run_duty, "Prints duty_pct.")
    sub.add_argument("file", help="transient wrdata file")
    sub.add_argument("--vector", required=True, help="output voltage, for example v(out)")
    sub.add_argument("--vdd", type=float, required=True, help="supply in V; the threshold is vdd/2")
    sub.add_argument("--threshold", type=float, help="threshold in V instead of vdd/2")
    window(sub)
    sub.add_argument("--min-cycles", type=int, default=3, help="fewest whole cycles accepted (default 3)")

    sub = command("wake", "Wake-up time after power-down release", run_wake,
                  "Prints t_wake_ns, f_final_ghz and a_final_v. The wake-up time runs from --release "
                  "to the start of the first cycle after which every cycle is within --freq-tol of the "
                  "final frequency and at least --amp-frac of the final peak-to-peak amplitude. The "
                  "final values come from a separate settled run, never from the end of this record. "
                  "It fails if the record ends before that holds for --min-settled cycles.")
    sub.add_argument("file", help="transient wrdata file of the wake-up")
    sub.add_argument("--vector", required=True, help="output voltage, for example v(out)")
    sub.add_argument("--release", type=float, required=True, help="time in s at which pd is released")
    final = sub.add_mutually_exclusive_group(required=True)
    final.add_argument("--final", help="wrdata file of the settled run")
    final.add_argument("--f-final", type=float, help="final frequency in Hz (needs --a-final)")
    sub.add_argument("--a-final", type=float, help="final peak-to-peak amplitude in V")
    sub.add_argument("--final-vector", help="vector in the settled run (default: --vector)")
    sub.add_argument("--final-start", type=float, help="window start in the settled run (default: its midpoint)")
    sub.add_argument("--final-stop", type=float, help="window end in the settled run (default: its end)")
    sub.add_argument("--level", type=float,
                     help="crossing level in V (default: mean level of the settled run, else of this record after release)")
    sub.add_argument("--freq-tol", type=float, default=0.01, help="relative frequency tolerance (default 0.01)")
    sub.add_argument("--amp-frac", type=float, default=0.9, help="share of the final amplitude (default 0.9)")
    sub.add_argument("--min-settled", type=int, default=10, help="settled cycles needed at the end (default 10)")

    sub = command("oneport", "One-port analysis of the core from an AC sweep", run_oneport,
                  "Prints f_peak_ghz and g_peak_ms (most negative Re Y of the core), f_sr_ghz (series "
                  "resonance of coil plus C_g, where Im Z of the branch rises through zero), f_osc_ghz "
                  "(where Im Y of everything at the drain rises through zero with Re Y < 0), "
                  "peak_ratio = f_peak/f_sr and osc_ratio = f_osc/f_peak.")
    sub.add_argument("file", help="AC wrdata file with the core admittance at the drain")
    core = sub.add_mutually_exclusive_group(required=True)
    core.add_argument("--core", help="complex core admittance vector, i_core/v_d in S")
    core.add_argument("--core-current", help="complex current into the core (needs --core-voltage)")
    sub.add_argument("--core-voltage", help="complex drain voltage")
    sub.add_argument("--branch-file", help="AC wrdata file of the gate branch (default: the same file)")
    branch = sub.add_mutually_exclusive_group(required=True)
    branch.add_argument("--branch-z", help="complex impedance of coil plus C_g in ohm")
    branch.add_argument("--branch-voltage", help="complex voltage across the branch (needs --branch-current)")
    sub.add_argument("--branch-current", help="complex current through the branch")
    total = sub.add_mutually_exclusive_group(required=True)
    total.add_argument("--total", help="complex admittance of everything at the drain, in the main file")
    total.add_argument("--cd", type=float, help="drain capacitance in F added to the core admittance")
    sub.add_argument("--plot", help="PNG of Re Y against equations (1) and (4)")
    sub.add_argument("--gm0", type=float, help="G_m0 in S, for the plot")
    sub.add_argument("--inductance", type=float, help="coil L in H, for the plot")
    sub.add_argument("--cg", type=float, help="C_g in F, for the plot")
    sub.add_argument("--rs", type=float, help="coil series resistance R_s in ohm, for the plot")

    sub = command("loopgain", "Small-signal loop gain by double injection", run_loopgain,
                  "Each pair of files is one corner or band code: an AC run with voltage injection "
                  "and one with current injection at the same break point. T_v = -v_y/v_x, "
                  "T_i = -i_y/i_x and T = (T_v T_i - 1)/(T_v + T_i + 2). T is a negative-feedback "
                  "return ratio, so the oscillator loop gain is -T and the figure is |T| where the "
                  "phase of -T crosses zero (the largest, if there are several). Prints loop_gain_runN and f_zero_ghz_runN for "
                  "every pair, then loop_gain, f_zero_ghz and worst_run for the smallest gain.")
    sub.add_argument("files", nargs="+", metavar="VFILE IFILE", help="voltage run and current run, repeated")
    sub.add_argument("--vx", required=True, help="complex voltage on the load side of the break")
    sub.add_argument("--vy", required=True, help="complex voltage on the driving side of the break")
    sub.add_argument("--ix", required=True, help="complex current into the load side, along the loop")
    sub.add_argument("--iy", required=True, help="complex current out of the driving side, along the loop")
    sub.add_argument("--fmin", type=float, help="lowest frequency in Hz to accept a zero-phase point")
    sub.add_argument("--fmax", type=float, help="highest frequency in Hz to accept a zero-phase point")

    sub = command("tuning", "Frequency coverage of the band codes", run_tuning,
                  "A table has a header line with the columns band, frequency (Hz) and optionally "
                  "tune (V), and one row per point; it needs no particular row order. A record is a "
                  "transient of one band code and tune, measured over its last 2 x --half-cycles whole "
                  "cycles, whose halves must agree within --max-drift-mhz and --max-amplitude-change. "
                  "Prints low_ghz, high_ghz, gap_mhz (widest stretch of the target range that no band "
                  "reaches, 0 when covered), bands and overlap_min_pct (smallest overlap of bands that are "
                  "neighbours in frequency, in %% of the upper one's lowest frequency). Records add f_bCODE_tTUNE_ghz and "
                  "g_amp_bCODE_tTUNE_v (peak to peak) for each, with the tune's point written as p, "
                  "then g_amp_min_v and settle_drift_mhz (largest frequency difference of the halves).")
    sub.add_argument("tables", nargs="*", help="tables of band, tune and frequency")
    sub.add_argument("--record", nargs=3, action="append", metavar=("CODE", "TUNE", "FILE"),
                     help="band code, tune in V and its transient wrdata file")
    sub.add_argument("--vector", default="v(g)", help="tank voltage in the records (default v(g))")
    sub.add_argument("--half-cycles", type=int, default=20,
                     help="whole cycles in each half of the settled window (default 20)")
    sub.add_argument("--max-drift-mhz", dest="max_drift", type=float, default=1.0,
                     help="largest frequency difference of the two halves in MHz (default 1)")
    sub.add_argument("--max-amplitude-change", type=float, default=2.0,
                     help="largest amplitude difference of the two halves in %% (default 2)")
    sub.add_argument("--min-amplitude", type=float, default=0.05,
                     help="smallest peak-to-peak amplitude in V that counts as oscillation (default 0.05)")
    sub.add_argument("--band", nargs="+", action="append", metavar="CODE HZ",
                     help="band code and its frequencies in Hz, instead of or besides tables")
    sub.add_argument("--tune-ends", nargs=2, type=float, default=[0.2, 1.0], metavar="V",
                     help="tune voltages every band of a table must include (default 0.2 1.0)")
    sub.add_argument("--target", nargs=2, type=float, default=[4.75e9, 5.25e9], metavar="HZ",
                     help="target range in Hz (default 4.75e9 5.25e9)")

    sub = command("pnoise", "Phase noise ESTIMATE from the impulse sensitivity function", run_pnoise,
                  "An estimate after Hajimiri and Lee, not a periodic-noise analysis. The ISF comes "
                  "from small charge injections at spaced times in one transient, alpha from the drain "
                  "currents over the last cycles, and white and flicker densities of every source from "
                  "a .noise run. Prints f_osc_ghz, injections, gamma_rms, gamma_dc, q_max_fc, "
                  "fit_residual_fs, then per source gamma_eff_rms_NAME, gamma_eff_dc_NAME, "
                  "corner_1f3_NAME_khz and pn_core_NAME_dbc, then pn_core_dbc, pn_bias_dbc and the "
                  "total, pn_1mhz_dbc at the default offset.")
    sub.add_argument("--isf", required=True, help="transient wrdata file with the injections")
    sub.add_argument("--node", required=True, help="voltage of the injected node, also the phase reference")
    inject = sub.add_mutually_exclusive_group(required=True)
    inject.add_argument("--inject", help="injection current vector, positive into the node")
    inject.add_argument("--inject-times", nargs="+", type=float, help="injection times in s (needs --charge)")
    sub.add_argument("--charge", type=float, help="charge per injection in C, positive into the node")
    qmax = sub.add_mutually_exclusive_group(required=True)
    qmax.add_argument("--qmax", type=float, help="q_max in C")
    qmax.add_argument("--cnode", type=float, help="node capacitance in F; q_max = cnode times half the swing")
    sub.add_argument("--skip", type=int, default=3, help="cycles left out after each injection (default 3)")
    sub.add_argument("--fit", type=int, default=8, help="crossings fitted on each side (default 8)")
    sub.add_argument("--level", type=float, help="crossing level in V (default: mean over whole cycles)")
    sub.add_argument("--currents", help="transient wrdata file with the drain currents (default: --isf)")
    sub.add_argument("--alpha-cycles", type=int, default=4, help="last whole cycles folded into alpha (default 4)")
    sub.add_argument("--noise", required=True, help="wrdata file of the .noise run, one column per source")
    sub.add_argument("--noise-unit", required=True, choices=["psd", "asd"],
                     help="psd for A^2/Hz (set sqrnoise), asd for A/sqrt(Hz)")
    sub.add_argument("--source", nargs=3, action="append", default=[], metavar=("NAME", "CURRENT", "NOISE"),
                     help="noise source at the node: name, its current vector for alpha "
                          "(none for a stationary source) and its column in the noise file")
    sub.add_argument("--pushing", type=float, help="frequency pushing in Hz per A of core current")
    sub.add_argument("--bias-noise", help="column of the bias current noise in the noise file")
    sub.add_argument("--no-bias", action="store_true", help="leave the bias path out")
    sub.add_argument("--offset", type=float, default=1e6, help="offset frequency in Hz (default 1e6)")
    sub.add_argument("--f-white", type=float, default=1e9,
                     help="frequency in Hz where flicker noise is negligible (default 1e9)")

    sub = command("probes", "Names of M1 and M2, or of R_fb, for @NAME[param] in a bench", run_probes,
                  "Prints ngspice control lines that set m1_device and m2_device to one instance "
                  "in the normal orientation, and m1_instances and m2_instances to the count of "
                  "equal instances, for a schematic or an extracted core. With --buffer they set "
                  "rfb_device to the rppd segment of R_fb at fb and rfb_sign to the sign that "
                  "turns its ibody into the current from og to fb.")
    sub.add_argument("netlist", help="SPICE netlist that holds the core's or the buffer's subcircuit")
    sub.add_argument("--buffer", action="store_true", help="name the buffer's R_fb instead of M1 and M2")
    sub.add_argument("--cell", help="subcircuit name (default gazelle5_core, or gazelle5_buffer)")
    sub.add_argument("--prefix", help="instance path of the cell in the benches (default xcore, or xbuf)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "wake" and (args.f_final is None) != (args.a_final is None):
            raise MeasureError("--f-final and --a-final go together, and replace --final")
        if args.command == "pnoise" and not args.source:
            raise MeasureError("give at least one --source")
        figures = args.handler(args)
    except MeasureError as error:
        print(f"gazelle5 {args.command}: {error}", file=sys.stderr)
        return 1
    output(figures)
    return 0
