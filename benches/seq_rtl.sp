* gazelle5_seq, bench view: rtl/gazelle5_seq.sv in Icarus through d_cosim, behind the
* same kit edge cells as the routed cell in cells/gazelle5_seq.sp

* The model bench's wake-up places this view, because its fit needs the analog blocks
* as transistors and not the logic, whose 500 kit transistors cost more than the rest of
* the macro (design notes, routed sequencer in the macro bench). The macro bench places
* the routed cell.
*
* The RTL runs from gazelle5_seq.vvp in the simulation folder, which every deck that
* places this view builds with iverilog before its first analysis. Icarus runs once in
* an ngspice process, so a deck may place one gazelle5_seq and run one transient; a
* second instance or a reset leaves d_cosim with no ports.

.subckt gazelle5_seq pd ref fast ready vdd vss
* input cells
Xpd_in pd_in pd vdd vss sg13g2_buf_1

* ref is held high in power-down, because a plain buffer toggling at 156 MHz
* draws about 1.4 uA from vdd. pd is on the NOR's top PMOS, so ref's own
* transistors switch no current from vdd while pd is high.
Xref_gate ref_gated pd ref vdd vss sg13g2_nor2_1
Xref_in ref_in ref_gated vdd vss sg13g2_inv_1

* logic, with its port order (ref, pd) and (fast, ready)
Ain [ref_in pd_in] [ref_logic pd_logic] gazelle5_seq_adc
Alogic [ref_logic pd_logic] [fast_logic ready_logic] gazelle5_seq_rtl
Aout [fast_logic ready_logic] [fast_out ready_out] gazelle5_seq_dac

* output cells
Xfast_out fast fast_out vdd vss sg13g2_buf_1
Xready_out ready ready_out vdd vss sg13g2_buf_1

* One threshold at mid-supply, because a band between in_low and in_high gives
* unknown states, and Icarus takes 0 to x on the clock as a rising edge.
.model gazelle5_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model gazelle5_seq_rtl d_cosim simulation="ivlng" sim_args=["gazelle5_seq.vvp"] delay=10p
* high level at the corner's vdd, so the output cells see a full rail and leak as in silicon
.model gazelle5_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.ends gazelle5_seq
