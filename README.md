# Gazelle5

Gazelle5 is a 5 GHz LC VCO macro for the clock PLL of a 10 Gb/s optical-link
transceiver, on IHP SG13G2 with sg13_lv devices and one 1.08 to 1.32 V supply. The core
is a complementary Colpitts oscillator after Cha and Lee ("A Complementary Colpitts
Oscillator in CMOS Technology", Section II). Its NMOS M1 and PMOS M2 share the drain node
d, the coil runs from d to the gate node g, and the drain divider C_d places the
oscillation just above the series resonance of the gate branch, at the peak of the
negative conductance. M2 is also the current source, mirrored from the 100 uA reference.
A power-down pin parks every node, and a small sequencer clocked by the 156.25 MHz
reference times the wake-up.

```
                vdd
                 |
  iref --[pd sw]-- BIAS (diode, R_f || fast switch, C_byp) -- vbp -- R_b --+
                                                                          |
                                          C_c                       M2 (header)
  vtune -- R_w --+-- C_w        g --------||------ gp ----------------|
                 +-- VARACTOR --+                                     +-- d -- C_d
  band[1:0] ---- BAND ----------+------------------------ M1 ---------+
                                +------------ COIL (L, R_s) ----------+
  g, vbp -- BUFFER (two split-gate gain stages, self-biased output inverter) -- out
  pd, ref -- SEQUENCER (routed in kit standard cells, kit cells at its edges) -- fast, ready
  pd -- CLAMP
```

## Results

From the sign-off run of `.ci/run` on a clean clone of commit 9c18f2d, 2026-12-27, with
an empty HOME, except where a row names another run. The core, band switches, varactor
and buffer are simulated from their layouts extracted with capacitance only, which
leaves out the wiring's series resistance, the MOS cells with each group of parallel
fingers merged into one device (design notes, merged fingers), and the bias, clamp and
coil cells from their schematics. Every row of the table below is on those netlists; the
figures with the wiring's resistance follow it, under wiring resistance and slow devices
with the wiring's resistance. The sequencer is its routed netlist in kit
transistors in the seq_routed, pdown, pdentry and supply benches and in the model
bench's power-down deck, and its RTL through d_cosim, behind the same kit edge cells, in
the macro bench and the model bench's wake-up. The macro bench's wake-up, frequency,
swing and current rows therefore rest on the RTL (design notes, routed sequencer in the
macro bench). Rows that are not met yet are listed, with their reasons, in
`signoff/pending`.
The datasheet, `doc/datasheet.rst`, gives the same figures by corner for a PLL designer,
and the record of the long sweeps, `doc/sweeps.rst` (`make sweeps`, runs at commit
2ddcbbc), the tuning of every band code from 0 to 1.2 V and the phase-noise estimate from
10 kHz to 10 MHz at every corner; every point of them settled. The sweeps were not run
again after the cells were redrawn for their wiring and the coil re-centred (design
notes, wiring resistance and tuning lost to the wiring's capacitance): a run started on
commit 98ea4ed was stopped to leave the cores to the CI run, so their figures and plots
are of the earlier cells.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| function_typical (macro.f_out_ghz) | 4.75 to 5.25 GHz | 4.996 GHz | typical | met |
| function_corners (macro.swing_pct) | at least 90% of vdd | 99.1% | slow | met |
| oneport_peak (oneport.peak_ratio) | 1.0 to 1.10 | 1.065 | typical | met |
| oneport_placement (oneport.osc_ratio) | 0.97 to 1.03 | 1.018 | typical | met |
| startup (startup.loop_gain) | at least 2 | 1.21 | slow | open, see pending |
| tuning_low (tuning.low_ghz) | at most 4.75 GHz | 4.737 GHz | fast | met |
| tuning_high (tuning.high_ghz) | at least 5.25 GHz | 5.266 GHz | slow | met |
| tuning_gap (tuning.gap_mhz) | 0 MHz | 0 MHz | every corner | met |
| phase_noise (pnoise.pn_1mhz_dbc, estimate) | at most -100 dBc/Hz | -103.2 dBc/Hz | slow | met |
| wakeup (macro.t_wake_ns) | at most 100 ns | 64.2 ns | slow | met |
| powerdown_current (pdown.i_vdd_ua, routed sequencer) | at most 2 uA | 1.38 uA | fast | met |
| active_current (macro.i_vdd_ma) | at most 8.5 mA | 8.11 mA | typical | met |
| duty (duty.duty_pct, 20 samples a corner) | 45 to 55% | 48.5 to 52.9% | fast, slow | met |
| model_agreement (model.mid_error_pct, see Model) | at most 1% | 0.091% | slow, band 0 | met |
| sequencer_bench, sequencer_reset (seq) | 0 failures, 0 unknown outputs | 0, 0 | | met |
| flow_setup, flow_hold, flow_violations | no negative slack, 0 violations | 2.34 ns setup, 0.134 ns hold, 0 | slow, fast | met |
| phase_noise_stretch, wakeup_stretch | -106 dBc/Hz, 50 ns | -103.2 dBc/Hz, 64.2 ns | slow | missed (stretch) |

The phase-noise estimate is -104.1, -103.2 and -106.2 dBc/Hz at typical, slow and fast,
and the wake-up takes 44.1, 64.2 and 33.2 ns. The duty spans 50.8 to 51.8% at typical,
51.6 to 52.9% at slow and 48.5 to 49.7% at fast. The start-up loop gain is 1.34, 1.21 and
1.44 at typical, slow and fast; the tuning covers 4.637 to 5.337, 4.548 to 5.266 and
4.737 to 5.407 GHz.

Project rows. The margins kept for the layout: phase noise at most -103 dBc/Hz (met,
-103.2 at slow), active current at most 8.2 mA (met, 8.11 mA), and tuning with 2% to
spare at each end (open, 4.737 GHz at fast against 4.655 and 5.266 GHz at slow against
5.355, out of reach after three recorded attempts in `doc/attempts/`). From the design
review: vbp noise 4.20 nV/rtHz at fast (at most 5), bias headroom 97.1 mV and core
headroom 206 mV at slow (at least 0), largest sg13_lv terminal-pair voltage 1.33 V at
fast (at most 1.5), band bit ratio 1.962 to 1.966 (1.9 to 2.1), varactor step 158.5 fF
at slow (at least 100), M2's power-down leakage 751 nA at fast (at most 1000) and R_fb's
power-down current 3.33 nA at fast (at most 100). When pd rises on the running macro,
its supply current settles below 10 uA within 14.6, 20.8 and 11.5 ns at typical, slow
and fast (at most 50 ns), and every parked node is within 31.5 mV of its park level by
then (at most 50 mV). A PMOS on the bias diode node parks vbp (design notes, power-down
entry held up by the vbp park device). With the routed sequencer two stay open: it
draws 393 nA in power-down at fast against the plan's 300 nA, and the fast window ends
48.6 ns after release at slow against the plan's 45 ns.

The flow leaves port buffering to the sequencer's edge cells and builds its clock tree
of sg13g2_buf_1, which cut its power-down leakage at fast from 443 to 393 nA. The flow's
DRC runs without the deck's global density rules (every metal, Activ and GatPoly over
the whole layout and in 800 um windows), because a 96 um block with no fill of its own
misses them all and they hold for the chip after its fill.

The drawn cells, each from its own `signoff run signoff/gazelle5_CELL.toml` in the same
CI run, with zero DRC errors and an LVS match. The core, band and buffer rows are judged
on Magic's resistance extraction of the cell; the wiring column is the capacitance of
its capacitance-only extraction, which the macro's benches simulate:

| Cell | Area | Wiring capacitance | Row | Worst figure |
|---|---|---|---|---|
| gazelle5_core | 9772 um² | 342 fF | core_transconductance at least 60 mS | 70.1 mS at slow |
| gazelle5_band | 3445 um² | 148 fF | band_weighting 1.9 to 2.1 | 1.959 at fast |
| gazelle5_varactor | 6755 um² | 88 fF (own extraction) | varactor_swing at least 100 fF | 158.5 fF at slow |
| gazelle5_buffer | 3931 um² | 219 fF | buffer_swing at least 90% of vdd | 98.8% at fast |

Together they take 0.024 mm².

Wiring resistance. The macro's own benches extract the drawn cells with capacitance
only. The wired configuration (`signoff run signoff/gazelle5_wired.toml`, the same CI
run) simulates the core, band and buffer extracted with resistance: its startup loop
gain reads 1.25, 1.14 and 1.35 at typical, slow and fast, against 1.34, 1.21 and 1.44
with capacitance only (open, as the locked row is), its oneport rows 1.066 and 1.004 to
1.024 (met at every corner), and its wiring bench the effective resistance of each
current and RF path against its budget: 0.19 to 0.31 ohm in the core's source, drain
and gate paths (at most 0.3, and 0.5 for M1's gates), 0.023 and 0.049 ohm for C_d's
plates (at most 0.1), 0.49 to 0.61 ohm for the band switches' paths (at most 1), and 1.19
to 1.63 ohm for the buffer's source and output paths against the project's 1 ohm (open,
at the contacts' floor; design notes, buffer source paths at the contact floor). The
varactor's wiring resistance is not checked, because Magic cannot extract the varicap.
The design notes (wiring resistance) give the before and after of every path, the
current density of each at fast, and the fingers' own gate resistance.

Slow devices with the wiring's resistance. The sign-off corners put ss devices at -20 C
only. `make crossings` runs the woken macro, tuning, duty and startup benches at ss, wcs
passives and 1.08 V at -20, 50 and 85 C on the core, band switches and buffer extracted
with resistance (`crossings/gazelle5_slow_wired.toml`, run on a clean clone of commit
9c18f2d). The core starts at each: loop gain 1.136, 1.096 and 1.068. Tuning (4.549 to
5.289 GHz over the three, no gap) and duty (48.6 to 51.3%) are met. The wake-up takes
75.8, 91.1 and 109.0 ns, and out at its end reaches 88.8, 76.3 and 36.4% of vdd, so
wakeup at 85 C and function_corners at each temperature are open (`signoff/pending`;
design notes, no start at ss and 85 C with the wiring's resistance).

The drawn core and buffer (`make plot` redraws them):

![Drawn core](doc/core_layout.png)

![Drawn buffer](doc/buffer_layout.png)

Supply current by block at typical, from one settled transient of the supply bench
(`signoff sim signoff/gazelle5.toml supply --corner typical` at commit 5655496, 404 s,
before the bias cell's park PMOS on dn), averaged over five reference cycles while the
sequencer counts:

| Block | Current |
|---|---|
| core | 6.76 mA (5.21 mA at its operating point) |
| buffer | 1.22 mA |
| bias | 0.097 mA |
| sequencer | 73 uA while it counts; its clock is gated once ready rises |
| band switches and clamp | under 0.01 mA |
| macro | 8.15 mA |

The cells have been redrawn since; in the CI run at commit 9c18f2d the macro bench reads
6.63 mA in the core, 1.39 mA in the buffer and 8.11 mA in all at typical.

Run times in the same CI run. The gazelle5 sign-off took 1589 s (26.5 minutes) on 8
cores, and the whole of `.ci/run` 31.1 minutes from the clone's first file to the log's
last line; its CPU time was not taken. The crossings configuration ran beside it on the
same cores at the lowest priority. For each run folder the wall time is read from its
first and last file; the command benches print their own CPU time, and every deck is
one ngspice thread, but eight or more runs shared the 8 cores, so a deck's wall time is
an upper bound on its CPU time. Budgets are the plan's.

| Bench | Wall time a corner or sample | CPU time | Budget (CPU) |
|---|---|---|---|
| macro (3 runs) | 323 to 370 s | 473 to 503 s | 900 s |
| model (3 runs) | 880 to 910 s | 871 to 900 s | 180 s |
| tuning (3 runs) | 339 to 342 s | one thread | 180 s |
| pnoise (3 runs) | 249 to 372 s | 224 to 261 s | 180 s |
| duty (60 runs) | 32 to 45 s a sample | one thread | 180 s |
| pdown (3 runs) | 109 to 119 s | one thread | 180 s |
| seq_routed (3 runs) | 102 to 117 s | one thread | 180 s |
| pdentry (3 runs) | 60 to 86 s | one thread | 180 s |
| bias (3 runs) | 5 to 6 s | one thread | 180 s |
| startup (3 runs) | 4 to 6 s | one thread | 180 s |
| oneport (1 run) | 1 s | one thread | 180 s |
| tank (3 runs) | 1 s | one thread | 180 s |
| flow (1 run) | 79 s | on 3 cores | |
| seq (1 run) | 0 s | Icarus | |

On its own at typical the tuning bench took 203 CPU-s on the merged netlists, against
about 520 s before (design notes, merged fingers). The model bench runs its seven decks one at a time, so that the sign-off's
runs do not crowd the cores. `make times` tables each bench's CPU time when run on its
own.

The core's small-signal conductance, extracted with capacitance only, from the oneport
bench (`signoff sim
signoff/gazelle5.toml oneport --corner typical` in the CI run at commit 9c18f2d, drawn
by `benches/oneport_plot.py`; `make plot` redraws it) against
equations (1) and (4) of Cha and Lee, with G_m0 from the operating point, L of the coil
and the g wire, C_g from the series resonance and R_s from the gate branch:

![Core conductance](doc/oneport.png)

## Commands

The main job, the whole macro woken from power-down at typical by its sequencer, beside
a settled copy:

    make macro

It first draws and extracts the cells and runs the sequencer's flow (about 1.5 minutes),
and then the bench, printing every 30 s each of its two transient decks' CPU time while
it runs (`benches/watch.py`; signoff's ngspice init silences ngspice's own progress
lines), and the bench's rows once it ends. On a fresh clone of commit f53023a with an
empty HOME and nothing else running it took 6.2 minutes in all, about 4.6 of them in the
bench, and `make test` 38 s. Its run folder is `build/signoff/gazelle5.sim.macro/spec/macro/typical`.

The tests (measurement unit tests, the rule script's drawn cases and the sequencer's RTL
bench):

    make test

Each target installs the Python packages of `requirements.txt` first (`make deps`).
`make flow` takes the sequencer through the kit's stock OpenROAD flow into `build/flow/`
(`flow/gazelle5_seq.sh`, on 3 cores, about 75 s), times it at the slow and fast corners
with a 5% derate and writes the routed netlist in kit cells that the seq_routed, pdown,
pdentry, supply and model benches simulate.
`make layout` draws the core, band switches, buffer and varactor into `build/layout/`,
extracts the varactor, writes Magic's capacitance-only netlists of the core, band
switches and buffer with each group of parallel fingers as one device into
`build/merged/` and their resistance extractions into `build/rc/`, and names the devices
that the benches probe.
`make rules` runs the project's own LU.b and wide-line spacing check on every drawn cell.
`make bench BENCH=tuning CORNER=slow` runs one bench at one corner, `make signoff` runs
the whole sign-off, `make times` tables the CPU time of each bench, and `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges, and the
woken macro, tuning and duty at slow devices from -20 to 85 C on the cells extracted with
resistance (outside CI). `make sweeps` runs the long sweeps at every corner, outside CI: the tuning of every
band code from 0 to 1.2 V in 50 mV steps and the phase-noise estimate from 10 kHz to
10 MHz, about an hour on 6 cores, and writes their record, doc/sweeps.rst, with its two
plots. `make plot` redraws the one-port plot and the pictures of the drawn core and buffer, and
`make datasheet-plots RUN=FOLDER` draws the datasheet's wake-up plot from a run's macro
folders. CI runs `.ci/run`.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine. Only
a run of `signoff run signoff/gazelle5.toml` whose last line is `SIGNOFF PASS` is a
sign-off. The benches also need ngspice 45 with OSDI and d_cosim, Icarus Verilog, the
IHP SG13G2 kit under `PDK_ROOT`, KLayout, Magic and Netgen, OpenVAF, OpenROAD and Yosys with
OpenROAD-flow-scripts in `FLOW_HOME`, and Python 3 with the packages
of `requirements.txt` (numpy, scipy, matplotlib, pytest and the klayout module).

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | substrate and ground |
| iref | current input | 100 uA drawn out of the pin | mirror reference |
| vtune | analog input | 0.2 to 1.0 V | fine tuning from the loop filter |
| band[1:0] | CMOS inputs | code 0 to 3 | coarse band, code 0 highest |
| pd | CMOS input, asynchronous | 1 = power-down | sleep between bursts |
| ref | CMOS clock input | 156.25 MHz | times the wake-up sequence |
| out | CMOS output | 0 to vdd | 5 GHz clock into 20 fF |
| ready | CMOS output | 0 or vdd | high once the wake-up sequence has run |

pd must be held high at every power-up until vdd and ref are valid. pd is the
sequencer's only reset, and a power-up with pd low can leave ready high while the bias
is still settling.

## Model

`model/gazelle5.va` is a continuous-time Verilog-A model of the macro with the same pins,
compiled by OpenVAF (`make model` writes `build/model/gazelle5.osdi`) and loaded in
ngspice with `pre_osdi`. It integrates the phase on an internal node, d(phase)/dt =
2 pi f, and drives out from the phase's sine through a tanh edge. pd drives a bias state
that opens the envelope t_bias after release, and the envelope then follows a first-order
equation with the tank's start-up time constant. It uses no cross, timer, transition,
idtmod or absdelay, which OpenVAF compiles and then runs wrongly.

| Parameter | Meaning | Fitted from |
|---|---|---|
| f0_N, kvco_N, kvco2_N, kvco3_N | band code N: frequency at tune_centre (0.6 V), K_vco there, and the second- and third-order terms of the cubic in (vtune - tune_centre) | settled records of code N at tune 0.2, 0.4, 0.8 and 1.0 V |
| tune_low, tune_high | fitted tune range; the frequency is held at its end values outside it | the fit's end points |
| swing, duty | out's peak-to-peak over vdd, and its duty cycle | the last 40 cycles of the wake-up |
| t_edge | out's 20 to 80% edge, the mean of rise and fall | the same 40 cycles |
| t_bias, tau_start | wake-up: delay from pd falling to the start of the envelope, and the envelope's time constant | the 10 and 90% points of the tank's envelope on g in the wake-up |
| t_ready | ready's delay after pd falls (16 ref cycles after the synchroniser) | pd falling and ready rising through half supply in the wake-up |
| t_off | fall of bias and ready once pd rises | not fitted, 1 ns |
| i_active | supply current awake, less the iref pin's current, which the model draws from vdd through r_iref | the block supplies of the settled macro over five ref cycles, less the pin's current at the operating point |
| i_powerdown | supply current asleep | the macro with pd high, ref and iref running, over five ref cycles |
| r_iref | the iref pin's resistance to vdd while awake | vdd less the pin's voltage, over its current, at the bias operating point |

The model takes the wake-up timing as parameters and does not count ref edges; ref is a
pin only. The model bench (`benches/model.py`, row model_agreement) fits every parameter
but t_off at each corner from seven transistor decks: settled records of each band code,
one wake-up of the whole macro with the sequencer's RTL behind its kit edge cells, the
settled macro with its bias operating point, and a short power-down of the macro with
its routed logic, whose leakage counts there. It then runs the fitted model and the
transistors at tune 0.6 V, a point the fit did not use, and prints the worst frequency
error of the four codes as mid_error_pct. The model also runs its own wake-up, and the
bench prints its supply current, iref pin voltage, ready delay and edge beside the
fitted figures. The fitted card is left in the run folder as gazelle5_fit.model.

The parameter defaults in `model/gazelle5.va` are placeholders, not a fit (f0_1 is 5.15
GHz against 4.997 GHz fitted at typical, and the cubic terms are zero), and the model
meets model_agreement only with the fitted card of the corner. To get the card, run
`signoff sim signoff/gazelle5.toml model --corner CORNER` (about 15 CPU minutes) and load
`gazelle5_fit.model` from its run folder, `build/signoff/gazelle5.sim.model/spec/model/CORNER`;
the datasheet's model table lists every fitted parameter by corner, kvco2_N and kvco3_N
among them.

From the model bench in the CI run at commit 9c18f2d, on the core, band switches,
varactor and buffer extracted with capacitance only, 871 to 900 CPU s a corner:

| Corner | mid_error_pct, worst code | t_bias | tau_start | t_edge | t_ready | i_active | i_powerdown | r_iref | Wake-up to 90%, transistors / model |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.075% (band 0) | 19.5 ns | 11.3 ns | 21.5 ps | 112.5 ns | 8.02 mA | 22.91 nA | 7.14 kohm | 44.1 / 45.5 ns |
| slow | 0.091% (band 0) | 29.0 ns | 15.5 ns | 33.0 ps | 112.5 ns | 6.27 mA | 1.43 nA | 8.42 kohm | 64.4 / 64.3 ns |
| fast | 0.024% (band 0) | 12.8 ns | 9.4 ns | 18.0 ps | 112.4 ns | 9.61 mA | 1.379 uA | 6.01 kohm | 33.2 / 34.6 ns |

The model's own runs give back the fitted figures at typical, slow and fast: its vdd
current awake is 8.118, 6.359 and 9.718 mA, as the transistors' is, its iref pin sits at
0.482, 0.297 and 0.681 V, as theirs does, ready rises 112.3, 112.4 and 112.3 ns after
release, and out's edge takes 21.6, 32.9 and 18.1 ps. The datasheet lists the fitted
parameters by corner.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top level gazelle5.sp |
| model/ | the macro's Verilog-A model |
| rtl/ | the wake-up sequencer and its Icarus testbench |
| flow/ | the sequencer's OpenROAD flow: script, configuration, SDC and the corner timing |
| benches/ | ngspice decks and bench scripts |
| gazelle5/ | Python measurements and the phase-noise estimator |
| layout/ | the klayout.db drawing of the core, band switches, buffer and varactor, the varactor's own extraction, and the rule script for LU.b and wide-line spacing |
| signoff/ | the sign-off configurations (the macro and each drawn cell), the locked limits and the pending list |
| crossings/ | the configuration of `make crossings` |
| sweeps/ | the configuration of `make sweeps` |
| tests/ | unit tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the recorded attempts on out-of-reach rows, and plots |
