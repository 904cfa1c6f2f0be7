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
by the active-current limit and the headroom at slow. The fourth sizing, which cut the core's current for the active-current limit (see the
note on the core current below), reads 1.31 at typical, 1.17 at slow and 1.41 at fast
on the extracted core (sign-off run at commit 6682632). More gain from a smaller C_d or
a larger C_c made the oscillating current run away, because M2's mean current follows
the amplitude. The row stays open in ``signoff/pending`` with these figures. The
oscillator starts at every corner and every crossing in the tuning bench, but at slow
it swings g by only 0.33 V peak to peak.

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
loads gp at 5 GHz and cuts M2's share of the swing. No fix is in place yet. With the
narrower M2 (gm2 34 mS) and the settled pushing, the extracted core's bias line reads
-109.5 dBc/Hz at typical and the total -103.8 (sign-off run at commit 6682632). With C_c
cut to 6.5 um square for the start at ss and 85 C (below), the pushing fell from 22-38
MHz/mA to 12-13 MHz/mA, and the bias line reads -118.8, -121.3 and -117.1 dBc/Hz at typical,
slow and fast, within the budget (CI run at commit 9c18f2d).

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
the window to six cycles (fast falls 47.6 ns after release with the RTL in d_cosim, and
48.0 to 48.6 ns with the routed logic, seq_routed bench at commit 5655496), which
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

Active current read before the bias had settled
-----------------------------------------------

The macro bench took the active current from the woken macro over its last five
reference cycles, 167 to 199 ns after release. The bias filter has a time constant of
about 11 us (6 Mohm against 1.8 pF), so vbp is still a few mV off then, and the first
sign-off run read 8.48 mA against the 8.5 mA limit (sign-off run at commit 930a4b2). The
supply bench, which probes each block's supply in one settled transient, read 8.97 mA for
the same cells at typical: 7.76 mA in the core, 1.11 mA in the buffer, 0.10 mA in the bias
and 1.6 uA in the sequencer while it counts (supply bench, typical, on the cells of commit
03ad6aa). The macro bench now takes ``i_vdd_ma`` from its settled copy, which has no
sequencer, and prints the woken macro's figure as ``i_wake_ma`` beside it.

Core current rising with the amplitude
--------------------------------------

The core drew 5.67 mA at its operating point and 7.76 mA oscillating (supply bench,
typical, cells of commit 03ad6aa). M2's gate follows g through C_c, so its mean current
grows with the swing, and the amplitude in turn grows with that current. The core is
not current-limited, and anything that raises the loop gain raises the current steeply.
The trials below were run on scratch copies of those cells. The start-up figures come
from the startup bench at typical and slow, the currents from the supply bench at
typical, and the phase noise from the pnoise bench of commit 03ad6aa at band 1 and
0.35 V. None of the copies were kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Loop gain, typical / slow
     - Core / macro current, mA
     - Phase noise, dBc/Hz
   * - none (M2 300 um in 5 um fingers)
     - 1.36 / 1.23
     - 7.76 / 8.97
     - -100.2
   * - C_d 10% smaller
     - 1.45 / 1.33
     - 11.21 / 12.47
     -
   * - C_d a quarter smaller
     - 1.61 / 1.48
     - (osc_ratio 1.034, over 1.03)
     -
   * - M2 150 um in 2.5 um fingers
     - 1.33 / 1.20
     - 6.61 / 7.81
     - -104.4
   * - M2 200 um in 3.33 um fingers
     - 1.35 / 1.23
     - 7.20 / 8.41
     - -102.1
   * - M2 186 um in 56 fingers of 3.33 um
     - 1.31 / 1.19
     - 6.39 / 7.58
     - -103.3
   * - the same with C_d 5% smaller
     - 1.36 / 1.22
     - 6.76 / 7.96
     - -101.9
   * - the same with C_c 12% larger
     - 1.32 / 1.19
     - 6.71 / 7.91
     - -102.0

Narrower fingers run M2 at a higher current density, so its overdrive is larger against
the same gate swing and its mean current rises less. More loop gain made the phase noise
worse here, because the pushing rose with it (48 against 35 MHz/mA). We kept the
56-finger M2 at 3.33 um. The start-up loop gain fell from 1.23 to about 1.19 at slow,
and the row stays open.

Reference starved by a narrow mirror diode
------------------------------------------

The mirror diode must match M2's finger, and at 2.5 um it carries 40 uA/um. At slow its
V_SG left the iref pin so low that the bench's sink had -29 mV of headroom (bias bench,
slow, on a scratch copy). With 3.33 um fingers and a 16 um power-down switch in place
of the 8 um one, the sink has 16.7 mV (bias bench, slow, scratch copy of the chosen
sizes).

Tuning margin after extraction
------------------------------

The tank was widened for the 2% margin that the project's rows ask for at each end.
These runs used the tuning bench of commit 03ad6aa on scratch copies with the coil at
1.1 nH:

- 9 um band units and 40 varactor cells covered 4.45 to 5.40 GHz at slow, with an 8 MHz
  hole between two bands there.
- 8.75 um units and 44 cells gave 5.316 GHz at the top of slow and 4.664 GHz at the
  bottom of fast, a ratio of 1.140 against the 1.150 that 2% at both ends needs.
- 9.1 um units and 48 cells gave a ratio of 1.200 within typical (4.42 to 5.30 GHz) and
  reached about 1.149 across the corners.

The band units are now 9.3 um and the varactor has 56 cells. Extraction then added about
105 fF of wiring on g against the 30 fF that had been estimated, most of it the varicap
PCells' own gate metal over their wells (38 fF). With the coil still at 1.1 nH the
extracted tank covered 4.10 to 4.85 GHz at slow and 4.31 to 5.00 GHz at fast, a ratio of
1.124 across the corners (tuning bench records of a run that failed on the band's
unlabelled nets, read before the labels were added). That meets the specification's
1.105 but not the 1.150 of the margin rows. The coil was re-centred to 0.92 nH (Q of 10
kept), which leaves 4.707 GHz at fast and 5.293 GHz at slow, about 0.9% inside the
specification at each end (sign-off run at commit 6682632). The margin rows stay open
with those figures in ``signoff/pending``.

Extracted core numbers its fingers
----------------------------------

Magic writes each finger of M1 and M2 as a device of its own (48 and 56), numbered in no
fixed order, so ``@n.xcore.xm2...`` names nothing once the core is drawn. ``make layout``
writes ``build/probes/core.sp`` from the netlist that the macro's benches simulate, which
names one instance of each in its normal orientation and the instance count. The startup
and oneport decks include it, and the pnoise bench reads the same names from the netlist
it is given. Since the fingers are merged (next note) both counts are 1. A stale name
makes ngspice fail, never pass.

Merged fingers
--------------

With every finger a device of its own, the extracted core alone had 110 devices, and
the macro, tuning, pnoise and model benches ran two to three times over their CPU
budgets. The macro's benches now simulate the drawn MOS cells from Magic's netlist with
each group of parallel fingers (same model, gate, bulk, channel ends, length and width)
written as one instance of the kit's MOS, by ``layout/gazelle5_merge.py`` in
``make layout``. The core goes from 110 devices to 8, the band switches from 47 to 26
and the buffer from 47 to 35. Every capacitor, resistor and MIM line is carried over
unchanged, and the script compares the two netlists (nets, summed width and junctions of
each group, every other line) and stops the build on any difference.

A group is written with m set to its finger count and each finger's mean junctions, not
as one device of ng fingers. The kit's PSP model gives a device of ng fingers about
2 fF less gate capacitance a 5 um finger than the same fingers apart. For M1 at
V_GS = 0.55 V and V_DS = 0.6 V, the 5 GHz gate current of w = 240 um, ng = 48 read
193.6 fF against 287.4 fF for 48 fingers of 5 um, with the same drain current to five
digits (a hand-run deck at typical, not kept). Merged as ng, the oneport bench's series
resonance moved from 4.627 to 4.859 GHz. As m = 48 the same deck gave the fingers'
gate and drain currents, drain current and gm exactly. The kit's mismatch law divides
by sqrt(m w l), so one draw for the group is the kit's statistics for a device of that
total area. The schematic's ng = 48 and ng = 56 carry the same capacitance deficit,
which affects only the blocks still simulated from their schematics in other runs.

On the two netlists at typical (``signoff sim ... --corner typical`` at commit 7d4dac7
against the same benches on commit 3da7b37's capacitance-only netlists), the startup
loop gain read 1.2937 on both, the oneport figures agreed to five digits, and the
tuning bench's 24 figures agreed within 0.008%. The tuning bench took 203 CPU-s against
about 520 before.

Wide-line spacing between MIM plates
------------------------------------

The project's rule script found Metal5 0.4 um apart between the two C_w bottom plates,
where a line over 10 um wide and a run over 10 um need 0.6 um. The kit's deck passed it,
because its wide-line check is shielded. The same happened in the band once its units
grew to 9.3 um, where the plates pass 10 um wide with 0.5 um between them. Both now keep
0.6 um or more (``make rules``).

Kit deck misses two wide lines and long N+ strips
-------------------------------------------------

We measure LU.b and the wide-line spacing rules with our own script as well as with the
kit's KLayout deck, because the deck is looser than the rule text in two places. Its
LU.b flags an N+ shape only when no part of it comes within 20 um of a substrate tie, so
an N+ strip running from 3 to 29 um away from its only tie passes. Its wide-line checks
are shielded, which hides the gap between two wide lines, so two 0.5 um Metal4 lines
0.22 um apart over a 3 um run pass M4.e. Both were seen with the kit deck run on the
drawn test cases of ``tests/cases/layouts.py``. Our script flags every part of an N+
area beyond 20 um and checks wide-line gaps without shielding, and it reports each
violation's worst place in the cell's own um. It counts only the ties inside the checked
cell, so a block that leans on a neighbour's tie fails here. The planted layout fault
leaves out the tie at the far end of M1. The kit's deck passes that core and our script
reports N+ 26 um from the nearest tie.

Ties next to the kit's own buried layer
---------------------------------------

The first band drawing failed NBL.a and NBL.b near the NWell ties. The kit's deck grows
nBuLay under any NWell more than 1.5 um from its edge, and the 1 um ntap1 carries its
own nBuLay. A tie near the well edge left thin or notched pieces, and two ties 1 um
apart were too close. Each tie now sits wholly inside the grown region, so the NWell
reaches at least 1.24 um past every tie.

Top plate inset changes with the MIM size
-----------------------------------------

TopMetal1 notch errors (TM1.b) came up in the core where the strap met C_d. The 8.5 um
unit insets its top plate by 0.47 um, but the 38 um PCell insets it by only 0.1 um. The
script now reads the plate from the placed PCell. In the band the g bar also had to move
up with the 9.3 um units, 1.5 um above the plates, to clear the dummies' top plates.

SVaricap needs an integer Nx and room around each well
------------------------------------------------------

With Nx given as a string the PCell raises a TypeError and KLayout carries on, leaving a
broken device. The kit's LVS deck marks each varicap by its NWell grown by 1 um, so the
wells sit 2.5 um apart to keep the devices separate. The array holds whole rows of eight
cells. With 52 cells the script first drew 48, and LVS caught it.

Drawn buffer short of swing at slow
-----------------------------------

At slow the extracted core swings g by only 0.37 V peak to peak, against 0.7 V at
typical and 1.25 V at fast (tuning bench records, extracted core). The first split-gate
buffer turned a 0.22 V peak sine at g into a full swing at slow on its schematic, but
drawn it reached 74.9% of vdd for the real 0.185 V peak (its own sign-off run at commit
6682632). More reference current, wider PMOS devices and a rearrangement of its tracks
each bought a few points at most (buffer_swing bench, slow, on working copies of that
drawing).

Probing an extraction of the resized cell in its old floorplan showed where the swing
went. Its output swung 87.3% of vdd at slow, and taking the extracted wiring off any
one of s1, s2, og or out raised that to 96 to 97%, while taking it off all of them gave
a full swing (buffer_swing bench, slow, on an edited copy of the extracted netlist). No
single stage was short of gain. Every node of the signal path carried 10 to 14 fF of
wiring from a channel of 13 tracks that every net crossed, and the gate nodes 7 to 9 fF
more, which the schematic never saw. Three changes followed.

- Every wide device is folded so that its drain is the shared middle strip, the NMOS in
  two fingers and the PMOS in four, which halves the drain junction on s1, s2 and out.
  The stages were re-tapered at the same time: 8/12 um in the first stage, whose 20 um
  of gate loads g about as much as the earlier 6/12 um, 7/10.5 um in the second, and
  10/20 um at the output behind an 18 um coupling cap.
- The bias resistors went from 60 to 30 um and R_fb from 40 to 20 um, which halves
  their body capacitance on the gate nodes. At 16 um their loading of those nodes cost
  more than the capacitance saved.
- The cell was redrawn with the signal running from left to right. Each stage has its
  coupling caps, then its NMOS below and PMOS above the middle with their drains joined
  there, then its bias resistors and park switch. Its output runs on Metal2 into the
  gap between the next stage's two caps and comes up into their joined top plates.

The wiring on s1 fell from 14.1 to 8.7 fF, on s2 from 13.2 to 8.9 fF, on out from 10.0
to 5.6 fF and on the gate nodes to 4 to 5 fF. og keeps 12.8 fF, most of it the bottom
plate of its 18 um cap. The cell shrank from 3820 to 2370 um². The buffer bench now
also loads out with the 5 fF of wiring that the top level estimates beyond the cell,
because with the same schematic buffer the bench read 98.7% at slow where the macro
read 92.5% (buffer_swing bench on the schematic at commit 3ca0707, and the sign-off run
at commit 6682632). With that load the drawn buffer swung 98.2% of vdd at slow (its own
sign-off run at commit 4811da0), and the main configuration now simulates it extracted.

Duty skewed by the redrawn buffer
---------------------------------

With the redrawn buffer in the macro, out was high for 54.2 to 54.8% of the period at
typical, 54.3 to 55.6% at slow and 52.0 to 52.4% at fast (duty bench, 60 samples,
sign-off run at commit 4811da0). The spread across the mismatch samples stayed under 1.5
points, so the error is systematic. The split-gate stages rest low (s1 and s2 near
0.36 V at slow) and clip at their low end, so og spends longer below the output
inverter's trip point than above it. R_fb holds og at the mean of out, which corrects
only about half of such an error. A wider stage-2 PMOS, which rests s2 higher, or
a divider that biases it higher, moved the duty by less than 0.6 points, and a narrower
output PMOS by 0.8 points per 4 um (buffer alone with a sine at g, on the schematic and
the extraction).

A pull-up from og to vdd, about 6.5 times R_fb, lifts og's bias so that the two halves
of the period come out even. It is a 25 um rhigh resistor. The same resistance in rppd
(130 um) centred the duty too, but its body capacitance on og cost 5 points of swing at
slow, against 2 points for rhigh. rhigh spreads more over the corners than the rppd of
R_fb, which moves the trim by a few tenths of a point, and its wcs value weakens the
trim at slow, where the stages clip most. The buffer alone now gives 50.4, 50.3 and
48.8% at typical, slow and fast for the slow corner's 0.185 V peak at g, and swings
96.3% of vdd at slow (its own sign-off run at commit 0092a02). In power-down og is
parked at vdd, so the pull-up has vdd at both ends.

Routed sequencer leaks in power-down
------------------------------------

Through the stock flow the sequencer first became 47 kit cells, 11 of them clock buffers,
on a die of 96 by 98 um that the stock power grid needs. Simulated from the kit's
standard-cell SPICE with its edge cells, it drew 0.443 uA in power-down at fast against
the plan's 0.3 uA, and 10.5 nA at typical (seq_routed bench at commit dfc10b5). The
pdown_sequencer row then saw only the edge cells around the RTL in d_cosim and read
22 nA, so it could not show this. The pdown bench now places the routed netlist, and
the row reads it.

Two flow settings took some of it back. The flow no longer buffers the ports, which the
edge cells buffer already (0.417 uA at fast), and its clock tree is of sg13g2_buf_1 with
no dummy loads instead of sg13g2_buf_2 (0.393 uA at fast; seq_routed bench, each on the
flow's output of the time, the second at commit 5655496). Slack stays positive: 2.34 ns
setup at slow and 0.134 ns hold at fast. What is left is spread over nine flops, eleven
clock buffers and some twenty gates. Cutting the logic's supply in power-down is the fix
that remains. It needs a reset that holds the flops until their supply is up, which the
sequencer does not have, so the pdown_sequencer row stays open. The macro's power-down
current at fast is 1.29 uA with the routed logic, inside the specification's 2 uA
(pdown bench at commit 5655496).

Routed sequencer in the macro bench
-----------------------------------

With the routed sequencer's 500 kit transistors in place of the RTL, the macro bench
(the woken macro and a settled copy in one deck over 200 ns) did not finish in 60
minutes at any corner (``signoff sim ... macro`` at commit 5655496, on a machine loaded
with the long sweeps), so it kept the RTL through d_cosim until the fingers were merged.

On the merged netlists a 3 ns piece of the woken macro in power-down, run by hand at
typical (decks not kept), took 4.8 s with the RTL and 189 s with the routed logic. The
time went to Newton iterations: 16 a time point with the routed logic against 2.8 with
the RTL, and 4 for the routed logic alone at the same 2 ps step. ``rshunt = 1e12`` and
trapezoidal integration alone did not help (223 and 226 s), while ``gmin = 1e-10`` took
the piece to 38 s and 4.8 iterations a point, and ``gmin = 1e-11`` to 42 s. The woken
deck with the routed logic sets gmin to 1e-10 S. It moves no figure of the bench: with the RTL at typical the
bench read f_out 4.99327 and 4.99328 GHz, t_wake 49.229 and 49.233 ns and i_vdd
8.0538 mA with and without it (``signoff sim`` on scratch copies of commit 853d84b).

That was still not enough at slow. With Gear integration at 2 ps, the step that the
other benches use, the routed macro took 697 s at typical but did not finish in 20
minutes at slow, and a hand run of the same deck covered only the first 10 ns, all in
power-down, in 11 minutes. With the routed logic the bench therefore integrates both of
its decks by the trapezoidal rule at up to 5 ps. That choice was checked against the step on the woken
macro with the RTL at typical, by the output's peak-to-peak at 57 ns, while the
envelope grows (hand-run decks, not kept):

.. list-table::
   :header-rows: 1

   * - Integration
     - Gear 1 ps
     - Gear 2 ps
     - Gear 5 ps
     - trap 2 ps
     - trap 5 ps
   * - out at 57 ns
     - 0.229 V
     - 0.198 V
     - 0.104 V
     - 0.241 V
     - 0.208 V
   * - frequency, 45 to 60 ns
     - 5.0126 GHz
     - 5.0080 GHz
     - 4.9777 GHz
     - 5.0120 GHz
     - 5.0060 GHz

Gear damps the growing envelope, so it runs late by about 0.25 ns at 2 ps and fails at
5 ps, while trap at 5 ps lies between Gear at 1 and 2 ps. At slow, the bench with the
RTL read f_out 4.8801 GHz and t_wake 73.52 ns with Gear at 1 ps and 4.8756 GHz and
73.75 ns at 2 ps, and with the routed logic and trap at 5 ps 4.8727 GHz and 74.65 ns.

The bench is now a command bench, ``benches/macro.py``. The woken deck stops at 128 ns,
5 ns after ready has risen, and the settled copy runs as a deck of its own beside it.
f_out and the swing are taken from the woken output after the specification's 100 ns
wake-up, and the active current from the settled copy over its last five reference
cycles. With the routed logic (``--sequencer routed``) and trap at 5 ps, on scratch
copies of commit 853d84b (``signoff sim ... macro``), the bench took 386, 921 and
857 CPU-s at typical, slow and fast for both decks, and 314, 854 and 769 s of wall
time. The routed logic ends the fast window later than the RTL (seq_routed bench), so
the wake-up read 51.20, 74.65 and 37.61 ns at typical, slow and fast, against 49.23 ns
at typical with the RTL.

In the whole sign-off it did not hold. At commit ad7f36b, after the bias cell had taken
its park PMOS on dn (power-down entry, below), the woken deck's operating point failed
at typical under ``signoff run`` (dynamic and true gmin stepping and source stepping
all failed, then "Transient op failed, timestep too small"), while the same deck passed
when run by hand, and the slow and fast decks ran into the 20 minute time-out with
eight other runs on the machine. Sending the operating point to gmin stepping at once
(``noopiter``) got it through at typical, but at commit 378890a that woken deck had
used 14.5 CPU minutes and not finished, against 5.2 before, and the sign-off was
stopped. The macro bench therefore runs the RTL (``--sequencer rtl``, Gear at 2 ps, the
settings of the other benches), and the ``flow`` row of ``signoff/pending`` keeps the
routed logic in the macro bench open with its measured cost.

The model bench's wake-up ran the routed logic too, and took the whole bench to 1643
CPU-s at typical (``signoff sim signoff/gazelle5.toml model --corner typical`` at commit
7d4dac7). It now runs the RTL, because the model's fit needs the analog blocks as
transistors rather than the logic, and the bench takes 714 CPU-s at typical with its
record lengthened to 135 ns for ready (the same command at commit 32dff16). The routed
logic stays in its short power-down deck, where its leakage counts.


Model phase with no operating point
-----------------------------------

The model's phase node is a unit capacitor charged at 2 pi f, which has no DC solution.
Switching the drive off under ``analysis("static")`` did not help: in ngspice the
transient's initial operating point is not static to the OSDI model, and a hand-run deck
(not kept) started with the phase at 3.1e25 rad, the drive over the 1e-15 S leak. The
drive now starts once ``$abstime`` is above zero, so every operating point holds the
phase at zero and the transient integrates it from there.

Out swings past the rails
-------------------------

The first model bench run at typical stopped in the model decks with "Parameter swing
is out of bounds": out's settled peak-to-peak in the wake-up was 1.258 V at vdd 1.2 V,
a swing of 1.048, against the parameter's upper bound of 1. The buffer's output
overshoots both rails into the 20 fF and the divider's inverter. The bound is now 2,
and the model reproduces the overshoot rather than clipping it.

Start-up time constant set by the bias ramp
-------------------------------------------

The plan expected a start-up time constant of a few ns once the bias has settled. The
model bench fits the tank's envelope on g from its 10 and 90% points and reads t_bias
20.2 ns and tau_start 13.7 ns at typical: the oscillation starts growing while the fast
window is still charging vbp, so its growth follows the bias rather than the loop gain.
A first-order envelope through those two points puts the model's out at 90% 51.4 ns
after release, against 49.0 ns for the transistors, whose buffer clips the growing g
swing early. The model bench prints both as t_wake_model_ns and t_wake_transistor_ns;
the specification's wake-up row stays with the macro bench.

Model supply and iref pin
-------------------------

The model draws its supply current from vdd to vss, moving from i_powerdown to i_active
with its bias state, and the iref pin's current from vdd through r_iref on top. The
model bench therefore fits i_active as the settled macro's block supplies less the pin's
current, so that the model's vdd current matches the transistors' (8.081 mA both at
typical, with 97.3 uA in the pin, model bench at commit 32dff16). The bench's NMOS sink draws less than 100 uA once its
drain sits low: 91.3 uA at slow, where the pin rests at 0.30 V. The model decks draw the
transistors' pin current, so the model's pin sits where the transistors' does. Asleep
the pin is cut, and the few nA it still leaks stay in i_powerdown.

The bias state rises with a time constant of t_bias / ln 2, so the model's supply current
reaches 95% of i_active only about 3 t_bias / ln 2 after release (88 ns at typical). Its
frequency and envelope are not affected, and a PLL simulation that needs the supply
during the wake-up must allow for it.

Model edge slower than its tanh allowed
---------------------------------------

The model shapes out as a tanh of the phase's sine, and first set the tanh's sharpness
from t_edge by its large-sharpness limit, held at 2 or more. That limits the edge to about
21 ps at 5 GHz. Once t_edge was fitted, the slow corner's out edge came out at 36.2 ps and
the model's own at 22.0 ps (model bench at commit 23bfe83). The sharpness is now found by
40 steps of bisection on its log, from the exact 20 and 80% points of the shape, duty
offset included. Edges up to the sine's own, about 41 ps at 5 GHz, can be set, and the
model gives 36.2 ps at slow (model bench at commit 32dff16).

R_fb current read at half its value
-----------------------------------

The pdown bench took R_fb's current from the voltage across it over 20.8 kohm, the value
of 80 squares, while R_fb is 20 um of rppd at 0.5 um, 40 squares (about 10.4 kohm), so
pdown_rfb read about half the current (1.5 nA at fast in the CI run at commit 7ea1eaa).
The extraction draws R_fb as two 10 um segments with a net of their own between them.
The bench now reads the body current of the segment at fb, which ``python3 -m gazelle5
probes --buffer`` names from the extracted buffer into build/probes/buffer.sp (``make
layout``), and reads 3.33 nA at fast (``signoff sim signoff/gazelle5.toml pdown --corner
fast`` at commit 23bfe83).

Power-down entry held up by the vbp park device
-----------------------------------------------

The pdentry bench starts the macro and its routed sequencer from the operating point
with pd and fast low, kicks g, and raises pd 10 ns later, once g swings fully at every
corner. It reports when the supply current falls below 10 uA for good and how far the
parked nodes still are from their park levels at that moment (rows pdown_entry and
pdown_entry_park, 50 ns and 50 mV). The current is averaged over one ref period. ref
keeps running in power-down, and each of its edges couples some 20 uA into vdd for a few
tens of ps, so a bare threshold would read the last edge of the record. That charge
returns on the next edge and averages out.

With vbp parked by XPK alone, the current settled 54.9, 55.2 and 71.3 ns after pd rose
at typical, slow and fast, and M2's gate was then still 233, 361 and 103 mV below vdd
(pdentry bench on a copy of commit 842f257 without XPD). XPK, 1 um by 1 um, has to lift
the 4 pF on vbp and dn (C_byp, R_f's own capacitance and M2's gate) by about 0.7 V, and
moved vbp by about 5 mV a ns at slow once M2 was near threshold (a hand-run copy
of the slow deck with a probe on vbp, not kept). A wider XPK is not a good fix. It is
off while the macro runs, and its leakage flows through R_f. At 8 um by 1 um entry took
19.9 to 27.0 ns, but gp was 47.0 mV short at slow when the current settled, and at fast
vbp moved 4.8 mV, its noise rose from 4.07 to 4.31 nV/rtHz and vbp was 8.7 mV off when
fast opened against 4.0 mV, too far to settle within 1% in the bias bench's record
(pdentry and bias benches on copies of commit 842f257).

The park now pulls dn instead. XPD, 2 um by 0.13 um with its gate on pdb, ties dn to
vdd, and because the sequencer holds fast high in power-down, the fast switch takes vbp
along. dn is the diode's own node, whose low impedance swallows XPD's off leakage while
the macro runs. The bias bench reads the same vbp, noise and headroom at every corner as
before, and vbp's error when fast opens moved by 0.04 mV at most (bias bench at commits
7d4dac7 and 842f257). XPK stays as it was, for a power-down with fast low. The results,
each from ``signoff sim signoff/gazelle5.toml pdentry`` at its corner on commit 842f257
(the other sizes on edited copies of it):

.. list-table::
   :header-rows: 1

   * - Park
     - t_entry, typical / slow / fast
     - Park miss, typical / slow / fast
     - Farthest node
   * - XPK 1 um by 1 um alone
     - 54.9 / 55.2 / 71.3 ns
     - 233 / 361 / 103 mV
     - gp
   * - XPK 8 um by 1 um alone
     - 21.8 / 27.0 / 19.9 ns
     - 43.0 / 47.0 / 32.4 mV
     - gp
   * - XPD 2 um on dn (chosen)
     - 15.4 / 22.2 / 12.0 ns
     - 22.4 / 32.0 / 12.5 mV
     - gp
   * - XPD 4 um on dn
     - 11.7 / 16.4 / 9.3 ns
     - 28.9 / 36.2 / 33.6 mV
     - buffer p1, p1, p2

With 4 um the core parks sooner, so the buffer's feedback nodes, which follow their
stages through 15 kohm, are further from vdd when the current settles. The 50 mV bound
is where a gate still leaks only about three times its parked current, at some 100 mV a
decade at 85 C. With XPD the power-down current at fast is 1.28 uA and M2's share
657 nA, against 1.29 uA and 670 nA before (pdown bench at fast, commits 842f257 and
7d4dac7). The macro bench was not rerun for this change. XPD is off from the moment pd
falls, and the bias bench's wake-up figures hardly moved.

Two things in the bench need care. The sequencer must start awake (ready high, fast
low, clock gated), but a flop's slave latch has no defined operating point, so the deck
holds each one at its state with ``.ic`` for the operating point only and fails when
fast or ready is wrong before pd rises. With those states held, Newton's first try at
slow failed and left dynamic gmin stepping a start it could not recover from, so the
deck sets ``noopiter`` and goes to gmin stepping at once. The deck takes 68, 60 and
78 CPU s at typical, slow and fast with the routed sequencer (``/usr/bin/time`` on
each ``signoff sim``, commit 842f257). Doubling the record to 200 ns or halving the step
to 50 ps moved t_entry by 1 ps at most.

Kit PCells raced in the fault builds
------------------------------------

The sign-off builds each planted fault in its own copy, and two of them run
``make layout`` side by side. In the sign-off run at commit cec6423 the build of
varactor_well_vss stopped in the kit's PCell library with "No such file or directory:
'/tmp/bondpad_code_pre.py'", so the fault counted as not caught. The library writes each
preprocessed PCell module to that fixed name in the temporary folder and deletes it once
loaded, so the other build had removed it first. The Makefile now runs KLayout with
TMPDIR set to the build's own ``build/tmp``.

Wiring resistance
-----------------

The macro's benches extract the drawn cells with capacitance only, for the cost of the
transient runs, and so saw no series resistance in the wiring. With the sign-off's own
resistance extraction (``parasitics = "rc"``) on a scratch copy of commit 3da7b37, the
drawn macro did not oscillate: M1's sources reached vss through one cut each of Via2 to
Via4 from a 0.5 um Metal2 bar, its 48 gates reached g through one Via3 and a 21 um
Metal4 riser, and each band switch reached its source through one Via1 (Gazelle5 design
review, review of the drawn macro at commit 3da7b37, findings 10 to 12). The startup
loop gain at typical fell from 1.29 to 0.56.

The core, band and buffer configurations now extract with resistance, and so does the
wired configuration (``signoff/gazelle5_wired.toml``), which runs the startup and oneport
benches at every corner on the three MOS cells extracted with resistance (``build/rc``)
and the varactor on its own extraction. Its wiring bench (``benches/wiring.py``,
``gazelle5/wiring.py``) solves Magic's wiring resistors for the effective resistance from
each device group's terminals to its port, with the group's current split equally among
its fingers; ``tests/test_wiring.py`` checks it on networks whose answer is known. The
budgets are the review's: 0.3 ohm for M1's and M2's sources and drains, 0.1 ohm for C_d's
plates, 0.5 ohm for M1's gates and 1 ohm for each band switch's source and plate path.
An ohm in series with C_d adds about omega^2 C_d C_g, some 10 mS, to the critical
transconductance. The buffer's budget of 1 ohm is the project's own.

The redraw:

- Core. Every finger of M1 and M2 is strapped up to Metal3 through a Via1 column along
  each source and drain strip and Via2 columns over the half of the finger next to its
  plate, so each device has a source plate and a drain plate side by side on Metal3. M1's
  source plate goes on to Metal4 and Metal5 over the channel, and one Metal5 sheet joins
  it to the four bottom plates of C_d. The drain plates of M1 and M2 meet in the strap
  between them, stacked to TopMetal1 and flush with C_d's top plates. M1's gate strap has
  two contact rows and a Metal1 and Metal2 plate under the device; C_c sits over M2's
  gate and is fed from M1's gate by a Metal4 riser. The ports sit on the
  plates: vss at the centre of M1's source plate, vdd at M2's, d in the strap and g at
  the centre of M1's gate plate. No g run is drawn beyond the core (``signoff/pending``,
  layout_parent).
- Band. Each switch's source strips are doubled on Metal2 over Via1 columns and drop
  into a Metal2 to Metal4 vss strap under the three switches; the drain strips rise on
  Metal1 into a plate under the unit, stacked through Via1 to Via4 arrays to the unit's
  bottom plate. vss is labelled on the strap.
- Buffer. Each stage is wired as two interleaved Metal1 combs: the source strips run out
  over the poly gate strap, which is contacted beyond both ends of the device, into a
  Metal1 and Metal2 column down to a supply band of Metal1 to TopMetal1 along the top or
  bottom of the cell, and the drain strips run the other way to a bar in the middle. The
  ports vdd and vss sit at the middle of the bands and out on the output inverter's drain
  bar. The outputs reach the next coupling caps' top plates through via arrays instead of
  one cut a level (29 ohm into 0.2 to 0.5 pF). The strips are sized for their current at
  fast (current density at fast, below).

Effective resistance, before (wiring bench on the layouts of commit 47b07ae; the buffer
was unchanged at 5266efb, where its figures were read) and after (CI run at commit
bf64ebc); one figure stands for the three switches where they agree within 3%:

.. list-table::
   :header-rows: 1

   * - Path
     - Budget, ohm
     - Before, ohm
     - After, ohm
   * - M1's sources to vss
     - 0.3
     - 14.8
     - 0.228
   * - M1's drains to d
     - 0.3
     - 0.86
     - 0.252
   * - M1's gates to g
     - 0.5
     - 27.5
     - 0.339
   * - M2's sources to vdd
     - 0.3
     - 2.11
     - 0.275
   * - M2's drains to d
     - 0.3
     - 0.82
     - 0.286
   * - C_d's top plates to d
     - 0.1
     - 0.062
     - 0.021
   * - C_d's bottom plates to vss
     - 0.1
     - 0.31
     - 0.045
   * - band switches' sources to vss (s0, s1a, s1b)
     - 1
     - 16.6 to 19.4
     - 0.701, 0.808, 0.798
   * - band units' bottom plates to their switch drains
     - 1
     - 6.2
     - 0.762
   * - buffer NMOS sources, stages on s1, s2, out
     - 1
     - 16.8, 20.7, 25.4
     - 1.597, 1.510, 1.404 (missed)
   * - buffer PMOS sources, stages on s1, s2, out
     - 1
     - 15.8, 19.7, 24.1
     - 1.491, 1.414, 1.165 (missed)
   * - output inverter's drains to out
     - 1
     - 6.08
     - 1.588 (missed)

The core's own row, core_transconductance (at least 60 mS), now reads
70.2, 68.4 and 71.0 mS at typical, slow and fast with resistance (CI run at commit bf64ebc), against
39.2 to 40.4 mS on the scratch copy of commit 3da7b37.

Startup loop gain on both extractions, the worst of band codes 0 and 3 at tune 0.2 and
1.0 V (startup bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance only
     - With resistance
     - With resistance, core redrawn, band and buffer not yet
   * - typical
     - 1.292
     - 1.204
     - 1.064
   * - slow
     - 1.146
     - 1.076
     - 0.919
   * - fast
     - 1.386
     - 1.294
     - 1.178

The first two columns are the gazelle5 and gazelle5_wired configurations in the CI run at
commit bf64ebc, the third the wired configuration on the layout of commit 42ae593. The
resistance that remains costs some 7% of the loop gain; both extractions stay short of
the specification's 2 (``signoff/pending``, startup).

The planted fault m1_source_single_cut (``tests/faults/m1_source_single_cut.patch``)
leaves a single Via3 cut between M1's source plate and Metal4. The wired configuration
builds it and its wiring row catches it (9.58 ohm on a hand-run build of the patched
copy).

Magic lumps a via array into one contact
----------------------------------------

Magic reads an array of cuts as one contact region and, in its resistance extraction,
joins the two metals at a single node of that region. A supply band of Metal1 to
TopMetal1 along the whole buffer, with one array a level, read more from the buffer's
first stage to a port at the band's first stage than to one 40 um away (2.20 against
1.92 ohm). The bands' cuts are now in blocks 2 um apart, which brought the first stage's
NMOS sources from 1.92 to 1.78 ohm, the buffer's source columns have rows of Via1 0.9 um
apart, and the core's strips use columns one cut wide. An array drawn as one block can
still read higher than the metal it joins would give by hand, so a figure near its budget
is checked against a hand estimate before it is trusted.

Magic's resistance of a wide sheet follows its tiles
----------------------------------------------------

The core's Metal5 vss sheet joins C_d's bottom plates to M1's sources. A 3 um notch at
its foot raised C_d's bottom-plate path from 0.045 to 0.168 ohm and M1's sources from
0.23 to 0.33 ohm, and a gap along the sheet raised the first to 0.101 ohm, far more than
the metal removed would explain: Magic splits a sheet into rectangles (its tiles), and
its resistance network follows them. The sheet is drawn as few rectangles as the rules
allow, and its part between C_d's upper and lower plates is kept under 30 um tall, as
the slit rule needs (Slt.c.M5).

Buffer source paths at the contact floor
----------------------------------------

The buffer's stages are two-finger NMOS of 8 and 10 um and PMOS of 12 um in eight
fingers and 20 um in four, and each source strip is contacted to its diffusion by one
column of contacts, at 17 ohm a contact in Magic's extraction. The contacts alone set a
floor of 0.77 ohm under the NMOS sources of each gain stage (22 contacts), 0.85 ohm under
their PMOS sources (20) and 0.63 and 0.42 ohm under the output inverter's (27 and 40). With the Metal1
strips that carry the current out of the channel, 1.1 to 1.6 ohm remains, against the
budget of 1 ohm. Every way of lowering it loads the stage's drains or gates: Metal2 over
each strip, wider interior strips or a source column widened under the gate stacks. The
buffer's swing at slow, the row that the buffer exists for, is what pays: 2 fF more on
s1, s2, og or a gate node took about 1 point of swing at slow, and on out 1.6 points,
while taking every wiring resistance of vdd or vss to zero gave back 0.3 to 0.4 points
(hand-run copies of the buffer_swing deck at slow on the buffer's resistance extraction
during the redraw). Three drawings are recorded in ``doc/attempts`` (buffer wiring); the rows stay
open in ``signoff/pending`` with their figures, and buffer_swing is met with resistance,
92.2% of vdd at slow (CI run at commit bf64ebc).

Buffer swing after the wiring redraw
------------------------------------

In the CI run at commit b3c8479 the macro's swing at slow read 87.5% of vdd against the
specification's 90 (function_corners), where it had read 94.7% before the cells were
redrawn. The redrawn buffer carries more wiring capacitance on s1, s2, og and out, and
the re-centred coil raised the frequency at slow by about 1% and lowered g's swing there
to 0.34 V peak to peak, against the 0.37 V that the buffer_swing bench had assumed. Two
changes give it back: the vbn reference on 18 um of rppd instead of 24, which lifts each
stage's current by about a sixth (0.41 mA at typical), and the second stage sized as the
first (8 and 12 um instead of 7 and 10.5), worth 2.1 and 2.7 points of the bench's swing
at slow. With both, the macro bench read 93.1% at slow and the active current 7.92 mA at
typical, and the duty bench 50.1 to 51.7% at slow, 50.8 to 51.6% at typical and 48.5 to
49.3% at fast (``signoff sim`` of each on the drawing of commit 82a6c51). The
buffer_swing bench now drives g with the 0.34 V peak to peak of the tuning bench at
slow.

Current density at fast
-----------------------

The kit's process specification (its section on current density) is a PDF whose text the
tools on this machine do not extract, so it was not read. The limits below are the
average DC current densities of the flow's technology LEF
(``$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef``): Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA a cut and TopVia1 1.4 mA a cut.
It gives none for Cont, so the diffusion contacts are not checked. No figure below
allows for a line's length (the Blech effect) or for temperature beyond 85 C.

Currents at fast (ff, 1.32 V, 85 C): the core from the operating point of the wired
startup deck (5.89 mA through M1 and M2, band 0, tune 0.6 V, summed over the fingers of
the resistance extraction, layout of commit 230dad4) and, with the core oscillating, its
own supply current in the macro bench at fast, 9.11 mA (CI run at commit bf64ebc), which
the table uses; the buffer's from the buffer_swing deck at fast on the resistance
extraction of commit 82a6c51, summed over each group's fingers and averaged over the last
2 ns of a 0.185 V drive at g (0.3 and 0.45 V gave less on the drawing of commit
230dad4). Cut counts and strip widths are from the drawn cells.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Per cut or per um
     - Limit
   * - M1's source strips, 25 of 0.25 um on Metal1 and Metal2
     - 9.11 mA, 0.25 um each layer
     - at most 0.64 mA/um on Metal1 with 44% of the strip's current
     - 1 mA/um
   * - M1's sources, Via1 300, Via2 150, Via3 255, Via4 510 cuts; vss TopVia1 336
     - 9.11 mA
     - at most 0.061 mA a cut (Via2)
     - 0.4 mA
   * - M1's drains, Via1 288, Via2 144; strap Via3 600, Via4 600, TopVia1 132
     - 9.11 mA
     - at most 0.063 mA a cut (Via2)
     - 0.4 mA
   * - M2's sources, Via2 116, Via3 470, Via4 710 cuts
     - 9.11 mA
     - at most 0.079 mA a cut (Via2)
     - 0.4 mA
   * - buffer, two-finger NMOS drain strip on Metal1 and Metal2 over a Via1 column,
       0.27 um in the gain stages and 0.25 um in the output inverter
     - 0.607 and 0.500 mA
     - 0.99 and 0.88 mA/um on Metal1 (44%), 1.26 and 1.12 mA/um on Metal2
     - 1 and 2 mA/um
   * - buffer, PMOS interior strips, two fingers each: 0.25 um in the gain stages (eight
       fingers), 0.27 um in the output inverter (four)
     - 0.152 and 0.241 mA a strip
     - 0.61 and 0.89 mA/um
     - 1 mA/um
   * - buffer, NMOS outer source strips, one finger each, 0.335 um at the narrower
     - 0.304 mA (gain stages)
     - 0.91 mA/um
     - 1 mA/um
   * - band switches
     - no DC current
     -
     -

The buffer's strips are sized for these figures: Metal2 over the one drain strip of each
two-finger NMOS, whose 0.6 mA would be more than twice Metal1's limit on 0.25 um, and
eight fingers in the gain stages' PMOS, which halves a strip's current for the same drain
area and side-wall length. Each 0.01 um of strip width cost about 0.2 points of swing at
slow, and widening every interior strip to what the spacing allows took the buffer_swing
bench at slow to 86.3% (drawing of commit 230dad4). The output inverter, biased at its
trip point with g still, draws 0.79 mA, which puts its drain strips at 1.39 mA/um on
Metal1 (NMOS) and 1.44 mA/um (PMOS) until the core oscillates; every wake-up passes
through that state for less than the wake-up time.

Fingers' gate resistance
------------------------

No netlist here carries the gate resistance of the fingers themselves: the kit's sg13_lv
models add it only with rfmode on. By hand, with GatPoly at 7.0 ohm a square, contacts on
one end (the core's gate straps) and a third of the finger's resistance as the
distributed figure, a 5 um finger of M1 has 7.0 x 5 / 0.13 / 3 = 90 ohm plus some 7.5
ohm of contacts, 2.0 ohm for the 48 fingers, and a 3.33 um finger of M2 67 ohm, 1.2 ohm
for the 56. On scratch copies of the wired configuration on the layout of commit 42ae593
(core redrawn, band and buffer not), the startup loop gain at typical, slow and fast read
1.064, 0.919 and 1.178 as drawn, 1.056, 0.908 and 1.175 with rfmode = 1 on every finger
of M1 and M2, and 1.046, 0.906 and 1.157 with the hand figures above as a series resistor
at each finger's gate. The fingers' own gate resistance costs 1 to 2% of the loop gain.
The buffer's gate straps are contacted at both ends, twice on the coupling cap's side.

make macro on a fresh clone
---------------------------

``make macro`` stopped after 3 s on a fresh clone (Gazelle5 design review, finding 18),
because the macro and bench targets
depended on the Python packages only and the benches found no drawn cells. Both targets
now build the layout and the sequencer's flow first. The bench also printed nothing for
the 20 minutes that it ran, since signoff keeps a command bench's output until it ends.
``benches/watch.py`` now runs the bench and prints a line every 30 s. It first read how
far each transient deck had got from ngspice's "Reference value" lines, with ngspice run
through ``stdbuf -o0`` so that the log fills as it goes, but on a fresh clone of commit
98ea4ed with an empty HOME it printed 0 ns throughout: signoff's ngspice init sets
norefvalue, and once that variable has been named in an init file, unsetting it brings
the lines back neither there nor in the deck (hand-run decks on this machine). The report
now gives each running deck's CPU time, read from /proc, and says when a deck has ended.
On a fresh clone of commit bf64ebc with an empty HOME and nothing else running,
``make macro`` printed that line every 30 s and took 4.9 minutes in all, 3.4 of them in
the bench, and ``make test`` took 29 s; both ended with exit status 0.

Tuning lost to the wiring's capacitance
---------------------------------------

The first redraw of the core put 58.8 fF of wiring on g and 246 fF on d, against 25.3
and 99.5 fF before (Magic's capacitance-only extraction of the core at commits 230dad4
and 3468250). In the CI run at commit d788c12 the output at typical fell from 4.993 to
4.898 GHz, the top of the range at slow to 5.174 GHz against the specification's 5.25
(the tuning_high and tuning_gap rows failed), and the phase noise at typical to
-102.5 dBc/Hz against the project's -103. About 1 fF on g moves the top of the range by
0.045%.

M1's gate plate went back to Metal1 and Metal2, where Metal3 and Metal4 over it had sat
under the vss sheet (14 fF on g); the riser to C_c became one 1.2 um Metal4 strip instead
of 2.85 um of Metal3 and Metal4 (6.5 fF); the gate plates of M1 and M2 became 2 um deep
instead of 3 (2 fF on g, 3 fF on gp). g carries 36.0 fF, M1's gate path reads 0.339 ohm
against 0.325, and the top of the range at slow came back to 5.227 GHz (tuning bench at
slow on the layout of commit 9617eb3 with the coil still at 0.92 nH). Moving the riser
1.2 um away from the drain stack, on Metal3, changed nothing, and a band drain plate cut
from 8.5 to 4.9 um wide took some 1.5 fF off each switch node for 0.16 ohm more in its
1 ohm path; neither was kept.

The coil's cell sets L last, against the extracted capacitance on g, so L went from 0.92
to 0.9025 nH (R_s 2.835 ohm at a Q of 10), which puts the range at 4.711 GHz at fast and
5.276 GHz at slow against 4.75 and 5.25 (tuning bench at each corner, commit 9617eb3),
0.8% and 0.5% to spare. The phase noise at typical read -104.2 dBc/Hz on the same
commit. The wiring on d (243 fF against 99.5) was left as drawn: C_d, four 38 um MIM
squares of about 2.2 pF, is in series with C_g in the tank, so by hand the extra 0.14 pF
on d moves the frequency by under 0.1%; no run isolated it.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings that the three
sign-off corners leave out, with the drawn core, band, varactor and buffer extracted, as
in the sign-off. The columns are slow and cold (ss, 1.08 V, -20 C, wcs passives), fast
and hot at the low supply (ff, 1.08 V, 85 C, bcs), ss devices with bcs passives (1.08 V,
-20 C), and ff devices with wcs passives (1.32 V, 85 C). The run was made on commit
7ea1eaa.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow, cold
     - ff, 1.08 V, 85 C
     - ss, bcs
     - ff, wcs
   * - startup (at least 2)
     - 1.160
     - 1.311
     - 1.315
     - 1.246
   * - core_headroom (at least 0 mV)
     - 202
     - 285
     - 202
     - 504
   * - band_weighting (1.9 to 2.1)
     - 1.963
     - 1.956
     - 1.957
     - 1.966
   * - varactor_swing (at least 100 fF)
     - 158.5
     - 159.0
     - 153.0
     - 164.9
   * - tuning_low (at most 4.75 GHz)
     - 4.476
     - 4.676
     - 4.680
     - 4.482
   * - tuning_high (at least 5.25 GHz)
     - 5.290
     - 5.448
     - 5.426
     - 5.329
   * - tuning_gap (0 MHz)
     - 0
     - 0
     - 0
     - 0
   * - device_voltage (at most 1.5 V)
     - 1.089
     - 1.101
     - 1.093
     - 1.340
   * - bias_headroom (at least 0 mV)
     - 16.5
     - 81.7
     - 16.5
     - 312.3
   * - bias_noise (at most 5 nV/rtHz)
     - 2.64
     - 4.06
     - 3.33
     - 3.25
   * - duty (45 to 55%)
     - 50.97
     - 49.09
     - 50.11
     - 49.55
   * - powerdown_current (at most 2 uA)
     - 0.00
     - 0.76
     - -0.00
     - 0.92
   * - fast_window (at most 45 ns)
     - 47.69
     - 47.63
     - 47.69
     - 47.61

Every block works at every crossing. The two rows that miss there, the start-up loop gain
and the fast window, are the same that stay open at the sign-off corners, and both are
listed in ``signoff/pending``. The duty row ran one sample at each crossing, with no
mismatch. The run took 8 minutes on 8 cores, beside two other jobs. An earlier run, with
the buffer's schematic and the coil at 0.905 nH (commit 8c88500), missed the same two
rows and no other.

No start at ss and 85 C with the wiring's resistance
----------------------------------------------------

The sign-off corners put ss devices at -20 C only, and the macro's transient benches run
the capacitance-only netlists. On the core, band switches and buffer extracted with
resistance, at ss, wcs passives, 1.08 V and 85 C, the cells of commit bf88a07 had a
startup loop gain of 0.967 (band code 3, tune 1.0 V), the woken macro's output stopped,
and the tuning bench's kicked records decayed (crossings configuration below, on those
cells). At ss and -20 C the loop gain was 1.076 (wired configuration, CI run at commit
bf64ebc). The crossings configuration
``crossings/gazelle5_slow_wired.toml`` now runs the woken macro, tuning, duty and startup
benches at ss and 1.08 V at -20, 50 and 85 C on those netlists (``make crossings``, outside
CI; the macro bench took 46 to 63 CPU minutes a corner in the run below).

With slow devices the core's current is fixed by the mirror while gm/I_D falls with
temperature (M1 from 11.7 to 10.2 per volt between -20 and 85 C), and at 1.08 V M2 passed
only some 4.4 mA against 5.1 mA at typical, partly because its short channel sat at a V_SD
0.25 to 0.33 V below that of the bias diode (startup deck's operating point, hand-run).
The loop gain cannot simply be raised, because three limits meet:

- The tuning range. C_g is set by the varactor and band units, and every fF of fixed
  capacitance on g (M1's gate, the C_c pair, switch off-capacitance) shrinks the range.
  The range had 1.3% to spare across slow and fast.
- The one-port placement. C_d/C_g places the oscillation at the conductance peak
  (oneport_placement, 0.97 to 1.03 at every corner in the wired configuration). With C_d
  fixed by C_g, the critical transconductance follows C_g, so the loop gain goes as G_m0
  over C_g. C_d squares of 36.5 instead of 38 um raised the loop gain at ss and 85 C by
  some 5% but took the placement at fast to 1.031 (resistance emulation below).
- The active current at typical. M2's mean current rose with the amplitude through C_c, by
  1.3 mA at typical, so anything that raised the loop gain raised the current steeply.

The sizings were screened in a resistance emulation (the core's schematic with the wiring
bench's path resistances in series, the band and buffer schematics, the coil re-centred
for each), then drawn. The changes:

- C_c from 11.5 to 6.5 um square. gp carries a fifth of the g swing instead of two fifths,
  so M2's current rises less with the amplitude, and the series pair puts some 70 fF less
  on g. That margin goes to M1 at 300 um (from 240) and the band switches at 70 um (from
  40), and M2 gains eight fingers (64:1), within the project's 8.2 mA at typical.
- The band switches' resistance had cost 13% of the loop gain in code 3 at ss and 85 C
  against ideal switches.
- The buffer's vbn now comes from a PMOS on vbp instead of a resistor from vdd, which gave
  28 uA at ss and -20 C against 45 uA at typical. Each gain stage's PMOS gate is divided to
  vss (60 um of rppd, cut by a footer on pdb in power-down), so that the stage output rests
  near vdd/2. Before, it rested one V_SG below vdd and at ss clipped on the NMOS side
  (0.15 to 0.59 V at 85 C for 0.25 V peak to peak on g). For 0.25 V on g, the two stages
  extracted with resistance then gave 88.0% of vdd at ss and -20 C and 82.1% at 85 C,
  against 81.5 and 80.2% as drawn before (hand-run copies of the buffer_swing deck with the
  bias cell for vbp). The og pull-up went from 25 to 48 um of rhigh, since s2 no longer
  clips.
- The coil went to 0.8642 nH against the new capacitance on g.
- The bench's iref sink went from 4/1 to 10/1 um, whose drain now keeps 97 mV of headroom
  at slow (bias bench), against 16.5 mV.

A third gain stage, tried in attempts 2 and 3, gave 96.5% of vdd at ss and 85 C for 0.2 V
on g, but drew some 0.45 mA at typical, which left M2 at 60 fingers, and the phase noise at
slow then read -102.95 dBc/Hz in the CI run at commit 62fc493, against the project's -103.
The macro keeps two stages and spends that current on M2's four more fingers.

Three sizings before this one are recorded in ``doc/attempts`` (slow and hot). The
crossings configuration on the cells of commit 9c18f2d, extracted with resistance (run of
``signoff run crossings/gazelle5_slow_wired.toml`` on a clean clone, 56 minutes on 8
cores, the first half beside the CI run), ss devices, wcs passives, 1.08 V, one sample:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - -20 C
     - 50 C
     - 85 C
   * - startup, loop gain (at least 2)
     - 1.136
     - 1.096
     - 1.068
   * - wakeup (at most 100 ns)
     - 75.8 ns
     - 91.1 ns
     - 109.0 ns
   * - function_corners, out at the wake-up (at least 90% of vdd)
     - 88.8%
     - 76.3%
     - 36.4%
   * - out in the settled copy
     - 91.4%
     - 80.5%
     - 69.8%
   * - g peak to peak, tuning bench, all codes and tune ends
     - 0.246 to 0.271 V
     - 0.224 to 0.245 V
     - 0.191 to 0.217 V
   * - tuning, all codes and vtune 0.2 to 1.0 V (4.75 to 5.25 GHz, no gap)
     - 4.549 to 5.264 GHz
     - 4.567 to 5.283 GHz
     - 4.574 to 5.289 GHz
   * - duty (45 to 55%)
     - 51.3%
     - 49.9%
     - 48.6%

A second run on a clean clone of commit 82b691a, with the same cells, read the same
figures to the digits shown except out at the wake-up at 85 C, 36.6% of vdd; it took 28
minutes with nothing else running.

The core now starts at every temperature, and the tuning bench's kicked records settle at
85 C. The loop gain of 1.07 to 1.14 still holds g to 0.19 to 0.27 V peak to peak. From
that the buffer's two stages, extracted with resistance, bring out to 90% of vdd at
-20 C only after the wake-up has ended, and at 50 and 85 C not at all; at 85 C the slow
growth also puts the settled output 109 ns after release, 3.5 ns before ready rises. These rows stay in ``signoff/pending`` under gazelle5_slow_wired. More loop
gain costs the tuning range, the one-port placement or the project's 8.2 mA at typical,
and a third buffer stage the phase-noise margin at slow, as the attempts found. A bias
current that rises with temperature, or a start-up kick once the bias has settled, would
change the architecture and is not built.

Most of the missing swing is lost in the buffer's own drawn wiring rather than in the
tank. We drove the buffer alone with the g swing of the tuning bench above, vbp coming from
100 uA into a copy of the bias diode and out loaded as in the macro (hand-run copies of
the buffer_swing deck at ss, wcs passives and 1.08 V, on the cells of commit a8b669f):

.. list-table::
   :header-rows: 1

   * - Buffer netlist, out as % of vdd
     - -20 C, 0.25 V on g
     - 50 C, 0.22 V
     - 85 C, 0.20 V
   * - extracted with resistance
     - 87.6
     - 74.4
     - 66.0
   * - extracted, capacitance only
     - 88.8
     - 75.2
     - 66.7
   * - capacitance only, every extracted capacitor halved
     - 103.1
     - 96.5
     - 90.2
   * - capacitance only, every extracted capacitor removed
     - 108.7
     - 104.3
     - 101.5
   * - schematic, no wiring inside the cell
     - 106.9
     - 100.2
     - 94.6

The wiring's resistance costs about a point. Its capacitance, 8 to 16 fF on each of s1,
s2, og and out and 5 to 7 fF on each gate node, costs 20 to 35 points. Removed one node
at a time at 85 C, each fF was worth 0.7 to 1.0 points on s1, s2, og and out and about
0.6 points on the four gate nodes, so moving wiring from a stage output onto the next
gate gains little. An estimate from the drawing's areas and perimeters puts the largest
parts in the 24 to 28 um Metal2 run from each stage's drains to the next caps (about 3 fF
each), og's Metal5 plate under its 480 fF coupling cap (about 5 fF) and the output
inverter's gate poly (about 4.5 fF). Redrawing the cell with the stages next to the caps
that they drive would take off some 6 fF of the 48 fF on the four output nodes, well short
of the half that 85 C needs, so the buffer was not redrawn.
