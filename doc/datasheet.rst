Gazelle5 datasheet
==================

Gazelle5 is a 5 GHz LC voltage-controlled oscillator macro on IHP SG13G2 for the clock
PLL of a 10 Gb/s optical link. A complementary Colpitts core (an NMOS M1 under a PMOS
header M2 whose gate is AC-coupled from the tank) drives a lumped coil with a band-switched
MIM array and an accumulation-mode varactor. A buffer turns the tank's gate swing into a
CMOS clock for the divider. The macro powers down between bursts and wakes within 100 ns,
timed by a small sequencer clocked by the reference.

Each table below names the run that made it. The core, band switches, varactor and
buffer are simulated from their layouts extracted with capacitance only, and the bias,
clamp and coil cells from their schematics, the MOS cells with each group of parallel
fingers merged into one device. Figures on the core, band switches and buffer extracted
with resistance say so. The sequencer is its routed netlist in kit standard cells,
except in the macro bench and the model bench's wake-up, which run its RTL behind the same kit edge
cells because the routed logic makes them too slow for the sign-off. The phase noise is an estimate
from the ISF and ``.noise`` densities, because ngspice has no periodic noise analysis.
The analog cells are those of commit 9c18f2d in every run named here except the long
sweeps (commit 2ddcbbc), the supply bench (commit 5655496) and the wake-ups with the
routed logic (commit 853d84b), which ran on earlier cells, as each says.

Block diagram
-------------

::

                               vdd
                                |
  iref --[pd]-- BIAS -- vbp -- R_b --+
                                     |
                          C_c       M2 (header)
  vtune -- R_w --+-- C_w   g ---||--- gate of M2
                 +-- VARACTOR --+           +-- d -- C_d
  band[1:0] ---- BAND ----------+---- M1 ---+
                                +-- COIL ---+
  g, vbp -- BUFFER (two split-gate gain stages, self-biased output inverter) -- out
  pd, ref -- SEQUENCER (routed kit cells) -- fast (bias fast charge), ready
  pd -- CLAMP (parks d, g, vbp and the buffer)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Range
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - the only supply
   * - vss
     - ground
     - 0 V
     - substrate and ground
   * - iref
     - current input
     - 100 uA drawn out of the pin
     - mirror reference from the PLL's bias generator
   * - vtune
     - analog input
     - 0.2 to 1.0 V
     - fine tuning from the loop filter
   * - band[1:0]
     - CMOS inputs
     - code 0 to 3
     - coarse band, code 0 highest
   * - pd
     - CMOS input, asynchronous
     - 1 = power-down
     - sleep between bursts
   * - ref
     - CMOS clock input
     - 156.25 MHz
     - reference clock, times the wake-up
   * - out
     - CMOS output
     - 0 to vdd
     - 5 GHz clock, specified into 20 fF
   * - ready
     - CMOS output
     - 0 or vdd
     - high once the wake-up sequence has run

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices and passives
     - vdd
     - Temperature
   * - typical
     - tt
     - 1.20 V
     - 27 C
   * - slow
     - ss, wcs resistors and capacitors
     - 1.08 V
     - -20 C
   * - fast
     - ff, bcs resistors and capacitors
     - 1.32 V
     - 85 C

Electrical characteristics
--------------------------

Frequency, swing, current and wake-up are taken at band code 1 and vtune 0.6 V with out
loaded by 20 fF, 5 fF of wiring and the next inverter. Every row is from the sign-off
run of ``.ci/run`` on a clean clone of commit 9c18f2d, the power-down row with the routed
sequencer and the macro-bench rows with the sequencer's RTL, and, but for the last three
rows, on the cells extracted with capacitance only, which leaves out the wiring's series
resistance. The rows with the wiring's resistance are from the wired configuration in
the same run and from ``make crossings`` at commit 9c18f2d, whose slow column is the
slow corner here.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow
     - fast
     - Source
   * - Output frequency
     - 4.996 GHz
     - 4.905 GHz
     - 5.095 GHz
     - extracted, capacitance only, macro bench
   * - Tuning range, all codes and vtune 0.2 to 1.0 V
     - 4.637 to 5.337 GHz
     - 4.548 to 5.266 GHz
     - 4.737 to 5.407 GHz
     - extracted, capacitance only, tuning bench
   * - Smallest overlap of neighbouring codes
     - 2.1%
     - 1.4%
     - 2.6%
     - extracted, capacitance only, tuning bench
   * - Phase noise at 1 MHz from 5.0 GHz
     - -104.1 dBc/Hz
     - -103.2 dBc/Hz
     - -106.2 dBc/Hz
     - extracted, capacitance only, pnoise bench, estimate
   * - Pushing by the bias current, per mA of the core's operating-point current (iref 95
       to 105 uA), at 5.0 GHz
     - 13 MHz/mA
     - 13 MHz/mA
     - 12 MHz/mA
     - extracted, capacitance only, pnoise bench
   * - Output swing
     - 103.7% of vdd
     - 99.1% of vdd
     - 101.7% of vdd
     - extracted, capacitance only, macro bench
   * - Duty cycle, 20 mismatch samples
     - 50.8 to 51.8%
     - 51.6 to 52.9%
     - 48.5 to 49.7%
     - extracted, capacitance only, duty bench
   * - Active supply current
     - 8.11 mA
     - 6.36 mA
     - 9.71 mA
     - extracted, capacitance only, macro bench
   * - Power-down supply current
     - 0.022 uA
     - 0.001 uA
     - 1.38 uA
     - extracted, capacitance only, routed sequencer, pdown bench
   * - Wake-up, pd falling to the settled output
     - 44.1 ns
     - 64.2 ns
     - 33.2 ns
     - extracted, capacitance only, macro bench
   * - ready after pd falls
     - 112.5 ns
     - 112.5 ns
     - 112.4 ns
     - extracted, capacitance only, macro bench
   * - Start-up loop gain, worst of four code and tune ends
     - 1.34
     - 1.21
     - 1.44
     - extracted, capacitance only, startup bench
   * - The same with the wiring's resistance
     - 1.25
     - 1.14
     - 1.35
     - extracted with resistance, startup bench
   * - Wake-up with the wiring's resistance
     - not run
     - 75.8 ns
     - not run
     - extracted with resistance, macro bench, ``make crossings``
   * - Output swing with the wiring's resistance
     - not run
     - 88.8% of vdd
     - not run
     - extracted with resistance, macro bench, ``make crossings``

The specification asks for a start-up loop gain of at least 2, and the macro does not
meet that. It starts and settles at the three corners above, but with less margin than
asked for (``signoff/pending``). With the wiring's resistance, slow devices, wcs passives
and 1.08 V, it starts at -20, 50 and 85 C, but out at the end of the wake-up reaches only
88.8, 76.3 and 36.4% of vdd there, against 90%, and at 85 C the wake-up takes 109.0 ns,
against 100 ns (``make crossings``, run at commit 9c18f2d on the core, band switches and
buffer extracted with resistance; Gazelle5 design notes, no start at ss and 85 C with
the wiring's resistance). The second start-up row is the wired configuration's, on the core,
band switches and buffer extracted with resistance (Gazelle5 design notes, wiring
resistance). The drawn core, band switches, varactor and buffer take 0.023 mm².

Tuning by band code, in GHz at the ends of vtune (tuning bench, CI run at commit 9c18f2d):

.. list-table::
   :header-rows: 1

   * - Code
     - typical, 0.2 V
     - typical, 1.0 V
     - slow, 0.2 V
     - slow, 1.0 V
     - fast, 0.2 V
     - fast, 1.0 V
   * - 0
     - 5.039
     - 5.337
     - 4.990
     - 5.266
     - 5.098
     - 5.407
   * - 1
     - 4.887
     - 5.153
     - 4.821
     - 5.063
     - 4.962
     - 5.241
   * - 2
     - 4.754
     - 4.994
     - 4.675
     - 4.891
     - 4.843
     - 5.096
   * - 3
     - 4.637
     - 4.855
     - 4.548
     - 4.742
     - 4.737
     - 4.969

Tuning curves
-------------

Every band code from vtune 0 to 1.2 V in 50 mV steps, each point a settled record of g
with vtune through the loop filter's 5 kohm (``make sweeps``, runs at commit 2ddcbbc; the
whole table is in the long-sweeps record, Gazelle5 long sweeps, Tuning curves). Every
point settled. These runs are of the cells as drawn before their wiring was redrawn, with
the coil at 0.92 nH, and were not run again. At vtune 0.2 and 1.0 V the tuning bench's
table above, of the present cells, lies within -0.74 to +1.31% of the same bench's table
in the CI run at commit bf64ebc, and that table within -0.35 to +0.29% of the one in the
CI run at commit 7ea1eaa, with which the sweeps agreed.

.. image:: tuning_sweep.png

.. list-table:: K_vco between neighbouring 50 mV points, vtune 0.2 to 1.0 V, MHz/V
   :header-rows: 1

   * - Code
     - typical
     - slow
     - fast
   * - 0
     - 241 to 484
     - 164 to 528
     - 341 to 419
   * - 1
     - 210 to 419
     - 140 to 451
     - 300 to 370
   * - 2
     - 186 to 369
     - 122 to 394
     - 267 to 332
   * - 3
     - 168 to 329
     - 109 to 348
     - 241 to 301

K_vco peaks between vtune 0.6 V (fast) and 0.85 V (slow), where the varactor's
capacitance changes fastest, and falls towards both ends. Outside 0.2 to 1.0 V the
curves go on rising, more slowly, up to 1.2 V, with no fold: the loop sees one sign of
K_vco from 0 to 1.2 V.

Phase noise against offset
--------------------------

The estimate at 5.0 GHz from 10 kHz to 10 MHz, from the pnoise bench's ISF, ``.noise``
and pushing runs with the estimator run again at each offset (``make sweeps``, runs at
commit 2ddcbbc, of the cells as drawn before their wiring was redrawn, not run again; the
table is in the long-sweeps record, Gazelle5 long sweeps, Phase noise against offset).
ESTIMATE; the tune line is left out.

.. image:: pnoise_offset.png

Above 2 MHz the core's own noise sets the curve, falling by about 25 dB a decade at
typical. Below about 500 kHz the bias line takes over: the noise of the bias block and
of the bench's iref mirror on M2's current, times those cells' pushing by the bias
current, 23 to 47 MHz per mA of the core's operating-point current, rises
by about 40 dB a decade towards low offsets and reaches -28 dBc/Hz at 10 kHz at
typical. The PLL's loop must suppress it there, so its bandwidth should lie well above
500 kHz. The present cells' pushing by the bias current is 12 to 13 MHz per mA of the
core's operating-point current (table above), and at 1 MHz the
pnoise bench puts their bias line at -118.8, -121.3 and -117.1 dBc/Hz at typical, slow
and fast, within the plan's -115 (CI run at commit 9c18f2d); the curve above is not
scaled to them.

Power-down and wake-up
----------------------

While pd is high the macro draws 1.38 uA at fast and 0.02 uA at typical (pdown bench,
CI run at commit 9c18f2d), 0.39 uA of it at fast the leakage of the sequencer's kit cells. M2's
gate and vbp sit at vdd, d and g at
vss, the iref pin is cut from the bias diode, the band switches are off, og is parked at
vdd and out and ready are low. The sequencer is held in reset with its clock stopped.

When pd rises on the running macro, ready falls at once and out within a few ns. The
supply current drops below 10 uA within 14.6, 20.8 and 11.5 ns at typical, slow and
fast, with every parked node within 32 mV of its park level by then (pdentry bench, CI run
at commit 9c18f2d).

When pd falls the bias and the clamp release at once. The sequencer synchronises the
release to ref, closes the bias's fast-charge switch for six reference cycles (fast falls
about 48 ns after release) and raises ready about 18 reference cycles after release, two
in the synchroniser and sixteen in its counter. While it counts, its clock tree and
flops draw about 73 uA (supply bench at typical, commit 5655496); once ready has risen
its clock is gated and it leaks only. At the three corners the oscillation settles 44.1
to 64.2 ns after release, well before ready rises at 112.5 ns, so a divider that waits for
ready sees a clean clock. With the wiring's resistance at slow devices and 1.08 V this
fails at 50 and 85 C: the settled out reaches 80.5 and 69.8% of vdd, and at 85 C it
settles 109.0 ns after release, 3.5 ns before ready (crossings run at commit 9c18f2d).
Before that, out can make a few slow excursions while the buffer's bias settles, as the
plot below shows at slow.

pd must be held high at every power-up until vdd and ref are valid. The sequencer has no
power-on reset of its own, and it starts its count only from a falling pd with ref
running.

.. image:: wakeup.png

The plot is drawn by ``make datasheet-plots`` from the macro bench's record at slow in the
CI run at commit 9c18f2d, with the sequencer's RTL.

Core
----

The core's small-signal conductance seen at d against equations (1) and (4) of Cha and
Lee, at typical:

.. image:: oneport.png

.. image:: core_layout.png

.. image:: buffer_layout.png

The one-port plot is from the oneport bench at typical in the CI run at commit 9c18f2d,
whose core is the one drawn here, and the two layout pictures are of the cells that run
built; ``make plot`` draws all three.

Model
-----

A continuous-time Verilog-A model of the macro, with the same pins, serves PLL-level
simulation: it integrates the phase at f(vtune, band) and drives out from it, and pd
drives its amplitude envelope through a first-order equation. OpenVAF compiles it for
ngspice. Its parameters are fitted at each corner by the model bench from the macro with
its cells extracted with capacitance only: a cubic in (vtune - 0.6 V) for each band code
through settled records at 0.2, 0.4, 0.8 and 1.0 V, swing, duty, t_edge, t_bias,
tau_start and t_ready from one wake-up of the whole macro with the sequencer's RTL,
i_active and r_iref from the settled macro and its bias operating point, and i_powerdown
from the macro held in power-down with ref running and the routed sequencer in place.
Only t_off keeps its default of 1 ns. The model is then checked against the transistors
at vtune 0.6 V, a point that the fit did not use.

The parameter defaults in the model file are placeholders, not a fit: f0_1 defaults to
5.15 GHz against 4.997 GHz fitted at typical, and the cubic terms default to zero. The
model meets the model_agreement row only with the fitted card of the corner, which the
model bench writes to its run folder as gazelle5_fit.model (``signoff sim
signoff/gazelle5.toml model --corner CORNER``, about 15 CPU minutes); the table below
gives every fitted parameter of that card, so a card can also be written from it. The
model bench in the CI run at commit 9c18f2d:

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow
     - fast
   * - f0_0 to f0_3, frequency at 0.6 V, GHz
     - 5.161, 4.997, 4.853, 4.728
     - 5.088, 4.907, 4.752, 4.618
     - 5.241, 5.092, 4.961, 4.846
   * - kvco_0 to kvco_3, slope at 0.6 V, MHz/V
     - 420, 376, 339, 309
     - 364, 321, 286, 259
     - 442, 398, 362, 332
   * - kvco2_0 to kvco2_3, second-order term, MHz/V²
     - 170.5, 146.1, 129.4, 114.0
     - 250.6, 217.2, 192.4, 171.3
     - 69.5, 56.5, 49.7, 41.9
   * - kvco3_0 to kvco3_3, third-order term, MHz/V³
     - -293.9, -269.3, -244.5, -226.9
     - -120.3, -111.9, -100.5, -95.3
     - -348.3, -312.7, -285.0, -261.1
   * - swing, peak-to-peak of out over vdd
     - 103.7%
     - 99.2%
     - 101.7%
   * - duty
     - 51.1%
     - 52.1%
     - 48.9%
   * - t_edge, 20 to 80% of out (rise / fall)
     - 21.5 ps (21.6 / 21.5)
     - 33.0 ps (34.1 / 31.8)
     - 18.0 ps (18.9 / 17.2)
   * - t_bias, pd falling to the start of the envelope
     - 19.5 ns
     - 29.0 ns
     - 12.8 ns
   * - tau_start, envelope time constant
     - 11.3 ns
     - 15.5 ns
     - 9.4 ns
   * - t_ready, pd falling to ready rising
     - 112.5 ns
     - 112.5 ns
     - 112.4 ns
   * - i_active, supply awake less the iref pin
     - 8.02 mA
     - 6.27 mA
     - 9.61 mA
   * - i_powerdown, supply asleep
     - 22.91 nA
     - 1.43 nA
     - 1.379 uA
   * - r_iref, iref pin to vdd while awake
     - 7.14 kohm
     - 8.42 kohm
     - 6.01 kohm
   * - Model against transistors at 0.6 V, worst code
     - 0.075%
     - 0.091%
     - 0.024%
   * - Wake-up to 90%, transistors / model
     - 44.1 / 45.5 ns
     - 64.4 / 64.3 ns
     - 33.2 / 34.6 ns

i_active leaves out the iref pin's current, which the model draws from vdd through
r_iref, so that the model's vdd current matches the macro's. The bench's iref sink draws
100.6, 93.0 and 106.3 uA at typical, slow and fast. The fitted card of each corner is
written to the model bench's run folder as gazelle5_fit.model. Outside vtune 0.2 to 1.0
V the model holds the end frequencies, while the transistors go on tuning (Tuning curves
above). The model's wake-up takes the sequencer's timing as parameters and does not
count ref edges, and its supply current follows a bias state that reaches 95% of
i_active about 3 t_bias / ln 2 after release. The wake-up times in this table end at the
final values of a 135 ns record and so differ from the macro bench's, which end at a
settled copy's.

Not yet in this datasheet
-------------------------

The wake-up row and the other macro-bench figures rest on the sequencer's RTL, because
the macro bench with the routed logic in kit transistors failed its operating point and
overran its time-out in the whole sign-off (``signoff/pending``, flow). Run on its own
with the routed logic, it read 51.2, 74.7 and 37.6 ns at typical, slow and fast
(``signoff sim`` on scratch copies of commit 853d84b, before the bias cell's park PMOS
on dn). The model bench's wake-up runs the RTL too.
