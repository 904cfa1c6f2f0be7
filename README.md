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
  g -- BUFFER (C_ac, self-biased inverter with footer, output inverter) -- out
  pd, ref -- SEQUENCER (d_cosim, kit standard cells at its edges) -- fast, ready
  pd -- CLAMP
```

## Results

Schematic transistors, from `signoff run signoff/gazelle5.toml` (RESULTS_RUN). Rows
that are not met yet are listed, with their reasons, in `signoff/pending`.

RESULTS_TABLE

The core's small-signal conductance from the oneport bench (typical, `make plot`)
against equations (1) and (4) of Cha and Lee, with G_m0 from the operating point, L of
the coil and the g wire, C_g from the series resonance and R_s from the gate branch:

![Core conductance](doc/oneport.png)

## Commands

The main job, the whole macro woken from power-down at typical:

    make macro

The tests (measurement unit tests and the sequencer's RTL bench):

    make test

`make bench BENCH=tuning CORNER=slow` runs one bench at one corner, and `make signoff`
runs the whole sign-off. CI runs `.ci/run`.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine. Only
a run of `signoff run signoff/gazelle5.toml` whose last line is `SIGNOFF PASS` is a
sign-off. The benches also need ngspice 45 with OSDI and d_cosim, Icarus Verilog, the
IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.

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

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top level gazelle5.sp |
| rtl/ | the wake-up sequencer and its Icarus testbench |
| benches/ | ngspice decks and bench scripts |
| gazelle5/ | Python measurements and the phase-noise estimator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with inputs in tests/cases/ |
| doc/ | design review, design notes and plots |
