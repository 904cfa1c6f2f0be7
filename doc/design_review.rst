Gazelle5 design review
======================

The plan was reviewed by reading and hand calculation before any circuit existed, and a
second reading added three cases on wake-up, wiring and power-up. Each case below is
covered by a bench or is listed as open in ``signoff/pending``. Figures quoted here come
from ``signoff sim signoff/gazelle5.toml BENCH --corner CORNER`` runs of the present
schematic, named beside each figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - A two-diode stack under a separate PMOS header needs V_GS,n + V_GS,p + V_DS,sat,
       about 1.1 V of thresholds alone at slow, 1.08 V and -20 C. The header drops into
       triode and the loop gain falls below one.
     - high
     - M2 is the header itself, its gate AC-coupled from g through C_c and fed from vbp
       through R_b. The stack needs V_GS,n + V_SD,sat(M2) only.
     - ``startup.headroom_mv`` with the project row core_headroom at every corner
       (226 mV at slow in the sign-off run at commit 930a4b2), ``bias.headroom_mv`` for the bias devices, and
       the startup row at slow.
   * - 2
     - The tuning range comes out short once off-state switch capacitance and a corner
       shift are counted (about 4.88 GHz against 4.75 GHz at the low end).
     - high
     - C_g was budgeted from the bottom up and L chosen last. Band units are sized from
       their measured on and off capacitance. The range covers 4.70 to 5.31 GHz at every
       corner (sign-off run at commit 930a4b2).
     - The tuning bench at every corner, and the tank bench (band bit steps, their
       ratio and Q at 5 GHz) with the project row band_weighting.
   * - 3
     - The varactor well fed through rppd alone floats on its junction capacitance, so
       the varactor's swing shrinks and gaps open between bands.
     - high
     - C_w (two 36 um cap_cmim, about 3.9 pF) from well to vss and R_w under 1 kohm.
     - The tuning bench drives vtune through the loop filter's 5 kohm. The tank bench
       prints the varactor's capacitance and Q at vtune 0.2, 0.6 and 1.0 V, with the
       project row varactor_swing (121 fF at slow, sign-off run at commit 930a4b2).
   * - 4
     - Bias noise moves the varactor through g's DC level at K_vco near 430 MHz/V. A
       20 kohm R_f with a 3 MHz corner costs 3 to 6 dB of phase noise.
     - medium
     - R_f about 6 Mohm with C_byp of 1.8 pF, a corner near 10 kHz by calculation, and
       R_b kept small so that M2's gate follows the quiet vbp. R_b's own noise on M2's
       gate sets the bias line, within its budget since C_c shrank (design notes, bias
       line of the phase noise over its budget).
     - ``bias.vbp_noise_nv`` with its project row (at most 5 nV/rtHz at 1 MHz), and the
       bias line of the pnoise bench.
   * - 5
     - The parked buffer drives current through R_fb against its own NMOS, 73 uA at
       fast, against a 2 uA budget.
     - high
     - The planned fix was an NMOS footer in the first inverter. That inverter later gave
       no gain at slow (design notes), and the buffer now has split-gate gain stages.
       In power-down their reference is off and their NMOS gates sit at vss, their
       outputs are pulled to vdd, and the output inverter's R_fb is cut by a
       transmission gate while its input is parked at vdd.
     - The pdown bench at fast, which prints the current of each park device and of
       R_fb, with the project row pdown_rfb, and the duty bench.
   * - 6
     - With the power-down switch in the diode's source, the external iref sink still
       draws 100 uA through the closed fast switch.
     - medium
     - The switch sits between the iref pin and the node where diode, R_f and the fast
       switch meet.
     - The pdown bench at fast with the kit NMOS mirror sinking iref and ref running.
   * - 7
     - An off band switch with its drain at vdd follows g through the unit capacitor and
       peaks near 1.8 V at fast, above the 1.5 V that sg13_lv allows.
     - medium
     - Off drains rest at g's DC level through 50 kohm of rppd.
     - ``tuning.vmax_lv_v`` with the project row device_voltage at every corner
       (1.35 V at fast, sign-off run at commit 930a4b2).
   * - 8
     - M2 leaks 0.6 to 1 uA at fast, 85 C and 1.32 V with d parked, which leaves little
       of the 2 uA for switches and the sequencer's cells.
     - medium
     - Budget of 1.0 uA for M2, 0.3 uA for the buffer and switches, 0.3 uA for the
       sequencer. M2's length or park level changes first if the bench reads high.
     - The pdown bench at fast, which lists every device current above 10 nA.
   * - 9
     - A duty sample run from power-down release on the whole macro costs about
       110 ns of 1 ps steps. Twenty samples at three corners exceed 500 core-minutes.
     - medium
     - The duty bench runs the oscillator and buffer with a settled bias and no
       sequencer, from its operating point with a kick, over 20 cycles.
     - The time of each sign-off run, printed by ``.ci/run``, and the whole CI run timed
       once on a clean clone.
   * - 10
     - The bias filter's time constant is microseconds. If the wake-up bench took the end
       of its 200 ns record as the final frequency, a frequency still drifting by 2%
       would pass the 100 ns limit.
     - high
     - The macro bench takes the final frequency and amplitude from a settled copy of
       the macro in the same run, at the same corner, started from its operating point
       with pd and fast low. The case held: at slow the bias was still 18 mV off when
       fast fell (bias bench, slow), and the fast window was lengthened to six cycles (design notes).
     - The macro bench (``t_wake_ns``) and the tests of ``gazelle5 wake``.
   * - 11
     - The four drawn blocks would be extracted apart, with no wire between them, so
       about 30 fF and 0.1 nH on g (1.5% of frequency) would be missing from every
       extracted result.
     - high
     - The g run and the d strap are drawn inside the core, with C_d on both sides, and
       the band and varactor carry their own g wiring, so extraction gives their
       capacitance (about 105 fF on g). The g run's 0.1 nH and 0.2 ohm stay as estimates,
       because Magic extracts neither, and vbp and out keep estimated loads.
     - Every bench on the extracted core, band and varactor. The placement of the blocks
       together is listed in ``signoff/pending`` (layout_parent).
   * - 12
     - pd is the sequencer's only reset. Powering up with pd low leaves its flip-flops in
       any state, and ready can report a good clock while C_byp still charges through
       R_f for microseconds.
     - medium
     - pd must be held high at every power-up until vdd and ref are valid. The README's
       port table says so, and the datasheet must repeat it when it is written.
     - None by simulation. The rule stands in the port table.
   * - 13
     - The pnoise bench used band 1 and 0.35 V at every corner, which oscillates at
       4.94, 4.83 and 5.05 GHz, while the row is specified at 5.0 GHz.
     - medium
     - A bounded search of at most four runs and two tune pairs puts the oscillator within
       0.5% of 5.0 GHz and fails otherwise. The bench prints the band code, tune and
       frequency found.
     - The pnoise bench at every corner, and the search cases in ``tests/test_tuning.py``.
   * - 14
     - Pushing and K_vco came from 14 ns records that still drifted by about 5 MHz every
       2 ns. At fast the pushing read 21.6 MHz/mA against 9.6 settled.
     - medium
     - 24 ns records measured over their last 40 cycles, whose two halves must agree
       within 1 MHz and 2% of amplitude, or the bench fails.
     - ``pnoise.settle_drift_mhz``, and ``tests/test_settled.py``.
   * - 15
     - In the tuning deck a failed ``meas`` keeps its last value in ngspice, so a band
       code that stops oscillating could print its neighbour's frequency. The frequency
       was also taken between crossings 30 and 50 from t = 0, while the amplitude grew.
     - high
     - The deck has no ``meas``. Its vectors are destroyed before each pass, and each
       record is measured in Python over its settled end, failing without oscillation.
     - A scratch copy with band 2 loaded by 20 ohm and 10 pF made the bench fail with
       its rows unmeasured. On ngspice 45 the old deck failed on that case too, so the
       reuse did not show there. ``tuning.settle_drift_mhz`` and ``g_amp_min_v``.
   * - 16
     - The active current was taken from the woken macro 200 ns after release, while vbp
       was still settling, and read 8.48 mA where the settled macro drew 8.97 mA against
       the 8.5 mA limit.
     - high
     - The macro bench takes ``i_vdd_ma`` from its settled copy. The core was resized
       for current (design notes, core current rising with the amplitude).
     - ``macro.i_vdd_ma`` with the rows active_current and active_current_margin, and the
       supply bench's table by block.
   * - 17
     - The extracted core has every finger of M1 and M2 as a device of its own, so the
       benches' device probes named nothing once the core was drawn.
     - high
     - ``make layout`` writes the names of one finger of each and their count from the
       extracted core, and the pnoise bench reads them from its own netlist.
     - The startup, oneport and pnoise benches on the extracted core, and
       ``tests/test_probes.py``.
   * - 18
     - Neighbouring bands overlap by 1.14% at typical and 0.44% at slow, against the
       plan's 1.5% (tuning bench of the schematic, before the tank was resized).
     - medium
     - None yet. The overlap is printed at every corner.
     - ``tuning.overlap_min_pct``.
   * - 19
     - Only CI installed the Python packages, so ``make test`` and ``make macro`` failed on
       a fresh machine.
     - low
     - One ``requirements.txt``, installed by ``make deps`` before every target that runs
       Python, and by CI.
     - ``make test`` in CI.
   * - 20
     - The run times in the README were taken by hand and no bench's CPU time was ever
       measured.
     - low
     - ``make times`` runs every bench once and tables its CPU and wall seconds with the
       commit.
     - The README's run-time table.
   * - 21
     - The buffer bench loaded out with 20 fF and the next inverter but not the 5 fF of
       wiring that the top level estimates on out, and read 98.7% of vdd at slow for the
       schematic buffer where the macro read 92.5% (buffer_swing bench on the schematic
       at commit 3ca0707, sign-off run at commit 6682632).
     - medium
     - The bench carries the same 5 fF. The buffer was redesigned and redrawn for the
       swing that the drawing had lost (design notes, drawn buffer short of swing at
       slow).
     - The buffer_swing row of the buffer's own configuration, and function_corners on
       the extracted buffer.
   * - 22
     - The redrawn buffer's gain stages clip at their low end, and out was high for up to
       55.6% of the period at slow against the 55% limit (sign-off run at commit
       4811da0).
     - high
     - An rhigh pull-up from og to vdd trims the output inverter's bias (design notes,
       duty skewed by the redrawn buffer).
     - The duty row, 20 mismatch samples at each corner.
   * - 23
     - ngspice cut its time step at slow below the printed resolution of the macro bench's
       record, so three rows carried the same time and the wave measurement stopped on a
       scale that was not strictly increasing (sign-off run at commit 0092a02).
     - medium
     - Rows with the same printed time are merged into the last of them. A scale that
       falls still stops the measurement.
     - ``tests/test_wrdata.py``.
   * - 24
     - The sign-off took 60.6 minutes on 8 cores against the 30 aimed at. Magic writes
       each finger as a device (110 in the core), and the routed sequencer's 500 kit
       transistors cost more than the rest of the macro, so a 200 ns macro run with them
       did not finish in an hour a corner.
     - medium
     - Parallel fingers are merged into one kit MOS with m set to their count, the
       woken macro stops 5 ns after ready rises and its settled copy runs beside it,
       the woken deck sets gmin to 1e-10 S and both integrate by the trapezoidal rule at
       up to 5 ps, and the model's wake-up takes the RTL (design notes, merged fingers and
       routed sequencer in the macro bench).
     - ``tests/test_merge.py``, the merge script's comparison with Magic's netlist on
       every build, the bench time-outs of ``signoff/gazelle5.toml`` and the README's
       run-time table.
   * - 25
     - Power-down entry was not measured. vbp is parked by a 1 by 1 um PMOS that lifts
       some 4 pF by 0.7 V, and the supply current stayed over 10 uA for 54.9, 55.2 and
       71.3 ns at typical, slow and fast after pd rose (pdentry bench on the old bias
       cell at commit 842f257).
     - medium
     - A 2 um PMOS parks the bias diode node, which vbp follows through the closed
       fast switch (design notes, power-down entry).
     - The rows pdown_entry (at most 50 ns) and pdown_entry_park (at most 50 mV) at
       every corner.
   * - 26
     - The model's supply, power-down, iref, ready and edge figures kept their
       defaults, and the pdown bench read R_fb's current at half its value from a typed
       resistance.
     - medium
     - The model bench fits each figure at its corner, and the pdown bench reads the
       current of the rppd segment at fb.
     - The model bench's printed fit with ``tests/test_model.py``, and the pdown_rfb row.
   * - 27
     - ``make macro`` stopped on a fresh clone, because the drawn cells were not built.
     - medium
     - ``make macro`` and ``make bench`` build the cells and run the sequencer's flow
       first.
     - ``make macro`` and ``make test`` on a fresh clone with an empty HOME.
   * - 28
     - At ss, 1.08 V, 85 C with resistance the core did not start.
     - high
     - Smaller C_c; wider M1, M2 and band switches; buffer vbn from vbp. Starts at 85 C;
       swing at ss and wake-up at 85 C still miss.
     - ``crossings/gazelle5_slow_wired.toml``
