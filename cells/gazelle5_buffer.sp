* gazelle5_buffer: AC-coupled self-biased inverter from g, driving out

.subckt gazelle5_buffer g out pd pdb vdd vss
* C_ac 150 fF, about a sixth of C_g
XCA g a cap_cmim w=10u l=10u

* first inverter, self-biased at its trip point through R_fb (about 20 kohm)
XP1 b a vdd vdd sg13_lv_pmos w=4u l=0.13u
XN1 b a f vss sg13_lv_nmos w=2u l=0.13u
XNF f pdb vss vss sg13_lv_nmos w=4u l=0.13u
XRF a b vss rppd w=0.5u l=38u

* input parked at vdd in power-down; with the footer off, R_fb has vdd at both ends
XPC a pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* output inverter into 20 fF and the divider
* P2 sets the duty cycle at vdd/2: 4 um gave 44.7% and 6 um 56.4% at typical, 5 um 51.4%.
XP2 out b vdd vdd sg13_lv_pmos w=5u l=0.13u
XN2 out b vss vss sg13_lv_nmos w=2u l=0.13u
.ends gazelle5_buffer
