Gazelle5 design notes
=====================

Each note is a failure met while building the first cut, with its cause and the fix.
Figures name the bench and corner of the ``signoff sim`` run that gave them.

Core voltage-limited with a large C_c
-------------------------------------

With C_c at 1 pF the whole g swing reached M2's gate, so M2 stopped acting as a current
source. In a typical-corner transient of that first core cut, run by hand and not
kept, g swung from -1.5 V to 2.4 V and the core drew 28 mA. C_c was cut to about 0.2 pF
(11.5 um square), two thirds of M2's gate capacitance, so gp now carries a third of the
g swing (``oneport.gp_share`` 0.32 at typical, sign-off run at commit 930a4b2) and M2
limits the current.

Start-up loop gain below 2
--------------------------

The startup row asks for a small-signal loop gain of 2 at every band code and tune end.
Three earlier sizings of the core gave 1.10, 1.19 and 1.42 at typical (startup bench
runs of those sizings, recorded here and not kept), and the present one gave 1.43 at
typical and 1.29 at slow with the first buffer (startup bench). The
split-gate buffer loads g more, and the sign-off run at commit 930a4b2 reads 1.23 at
slow and 1.45 at fast. The loop gain scales with
G_m0 times the coil's reactance at f_sr, and C_g is fixed by the tuning range, so more
gain needs a larger L with less capacitance on g, or more current. Both are bounded,
the first by the varactor and band capacitance that the tuning rows need and the second
by the active-current limit and the headroom at slow. The row stays open in
``signoff/pending`` with these figures. The oscillator starts at every corner in the
tuning bench.

Varicap well diode at high temperature
--------------------------------------

Every AC and transient run with the varactor returned NaN at the fast corner. The kit's
sg13_hv_svaricap wraps a well-to-substrate diode with vj = 0.1 V and the default diode
temperature law (TLEVC = 0), under which the junction potential crosses zero at about
52.5 C. Above that its depletion charge is undefined for any positive well bias. The
kit's own bug tracker has the same finding (IHP Open PDK, report "sg13_hv_svaricap: ngspice
transient fails above 52.47 C", later fixed there by a new vj). Every bench that holds the
varactor re-applies TLEVC = 1 to those diode models with ``altermod`` after each
``reset``. The model names are built in a short loop from the instance prefix, cell
count and suffix set in ``benches/varwell.sp``, which every deck with the varactor
includes. The diode only loads the well, which C_w holds at RF ground, so the change
is not expected to move a figure at 27 C, where both temperature laws give the same
junction.

Device-voltage figure taken on a pair that is no device
-------------------------------------------------------

The first tuning bench read 1.63 V at fast against the 1.5 V row (tuning bench, fast,
first version). It took vdd minus an
off band switch's drain, left over from the plan before the off drains were moved to
g's DC level, and no device has that pair. The bench now takes each switch's gate to
drain voltage.

Bias line of the phase noise over its budget
--------------------------------------------

The pnoise bench puts the bias line at -105.6 dBc/Hz at typical against a budget of
-115, and the total at -100.2 against the -100 limit (sign-off run at commit 930a4b2).
The noise that matters is on M2's gate, about 4.6 nV/rtHz at 1 MHz in the same run,
most of it R_b's own thermal noise, because C_c is open at 1 MHz and nothing else holds
gp. With a pushing of 60 MHz/mA and gm2 near 43 mS, gp reaches the frequency at about 2.6 GHz/V, far above
the varactor's K_vco that set the 5 nV/rtHz rule. R_b cannot simply shrink, because it
loads gp at 5 GHz and cuts M2's share of the swing. No fix is in place yet. The item
is listed in ``signoff/pending`` under bias_noise.

Fast-charge switch left vbp short
---------------------------------

A lone 4 um PMOS across R_f left vbp 80 mV short of its settled value when fast
opened, because dn sits only about 0.6 V below vdd and the PMOS stayed near threshold.
The switch is now a transmission gate (PMOS 16 um, NMOS 32 um at first and 12 um
later), and C_byp came down to
1.8 pF so that the 100 uA from the pin slews it inside the fast window. R_f went up to
6 Mohm to hold vbp's noise at 3.9 nV/rtHz at fast (bias bench). At slow vbp is still
18 mV short when fast opens and then creeps in over microseconds (bias bench, slow).

Bias park leakage and iref headroom
-----------------------------------

At 0.13 um the PMOS that parks vbp leaked enough through R_f at fast to leave vbp 12 mV
off its settled value, so it is now 1 um long. The 4 um power-down switch in the iref
path left the external sink only 11 mV of headroom at slow. At 8 um it leaves 44 mV
(bias bench, slow).

Reference clock buffer in power-down
------------------------------------

The first sequencer wrapper took ref in through a plain kit buffer. With ref running at
156.25 MHz in power-down that buffer alone drew 1.37 uA at typical (seq_cosim bench, typical, with the plain
buffer), against 0.3 uA for
the whole sequencer. ref now enters through a NOR with pd, so it is held still while pd
is high, and the wrapper draws 23 nA at fast (sign-off run at commit 930a4b2).

Core not starting after wake-up
-------------------------------

With the first bias (a lone PMOS fast switch and 3 pF of C_byp), vbp had only come down
from 1.2 V to 0.65 V when fast fell, against 0.56 V settled, and then hung on the
microsecond filter. The core got about 2.7 mA and never started within the 200 ns
record (macro bench, typical, with the first bias). With the transmission-gate switch and 1.8 pF the macro woke in 46.7 ns at
typical (macro bench, typical, before the fast window was lengthened).

Fast window too short at slow
-----------------------------

At slow, 1.08 V and -20 C, vbp must fall from vdd to 0.36 V. About 4 pF hangs on vbp and
dn (C_byp, both ends of R_f's own capacitance, M2's gate, from the slew rate in the
bias bench at slow), and the only current is the 100 uA from the pin, so the slew alone
takes about 30 ns. With the plan's four reference
cycles the window closed 35 ns after release and left vbp 18 to 28 mV high. That error
then decays with R_f and C_byp over microseconds, and in the macro the output reached
only 58% of its settled amplitude at 200 ns (macro bench, slow). More current or less
capacitance is not available, because the pin sets the current and the 5 nV/rtHz noise
rule sets C_byp against R_f, whose own capacitance grows with its length. We lengthened
the window to six cycles (fast falls 47.6 ns after release, seq_cosim bench), which
leaves vbp 3.9 mV high at slow (bias bench, slow). The project row fast_window keeps the
plan's 45 ns budget and is listed in ``signoff/pending``.

Buffer with no gain at slow
---------------------------

The first buffer was the planned self-biased inverter with an NMOS footer, followed by
an output inverter. At slow, 1.08 V and -20 C, an inverter at its own trip point has
V_GS,n + V_SG,p = vdd, so both devices sit near threshold (about 2 uA/um) and the stage
had a gain of 0.7 at 5 GHz. out swung 0.51 to 0.64 V and its duty figure meant nothing.
A second footed inverter, a twice larger first stage and a ten times wider footer gave
no gain either (duty bench, slow). The buffer now couples the NMOS and PMOS gates of two
gain stages separately. The NMOS gates sit on a mirrored vbn and the PMOS gates are fed
back from their drains, so each stage carries a set current at every corner. The output
inverter is AC-coupled again and self-biased, which holds the duty near 50%. It drew
1.07 mA at typical against the plan's 0.6 mA (a hand-run copy of the duty deck at
typical with a probe in the buffer's supply, before its reference was raised) and
loads g more, which moved the oscillator down by 2% (duty bench records, typical) and
the start-up loop gain from 1.43 to 1.37 (startup bench, typical).
