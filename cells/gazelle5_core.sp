* gazelle5_core: complementary Colpitts pair with the drain divider

.subckt gazelle5_core d g vbp vdd vss
* M1 is diode-connected through the coil; 240 um keeps V_GS near 0.55 V at 6 mA
XM1 d g vss vss sg13_lv_nmos w=240u l=0.13u ng=48
* M2 is the header, mirrored 56:1 from the bias diode's single 3.33 um finger.
* Its gate carries some 45% of the g swing, so its mean current rises with the
* amplitude (5.2 mA at rest, 6.3 mA oscillating at typical). Wider fingers at a
* lower current density let it rise further (5 um: 7.8 mA, over the active-current
* limit), narrower ones starve the iref sink at slow (2.5 um: -29 mV headroom).
XM2 d gp vdd vdd sg13_lv_pmos w=186.48u l=0.13u ng=56

* C_c about 0.2 pF, near M2's gate capacitance. A larger C_c raises both the loop
* gain and the oscillating current steeply (1 pF ran rail to rail at 28 mA).
XCC g gp cap_cmim w=11.5u l=11.5u
* R_b low enough that gp follows the filtered vbp at 1 MHz
XRB gp vbp vss rppd w=0.5u l=2.5u

* C_d sets the oscillation just above the series resonance (C_d/C_g near 10)
XCD1 d vss cap_cmim w=38u l=38u
XCD2 d vss cap_cmim w=38u l=38u
XCD3 d vss cap_cmim w=38u l=38u
XCD4 d vss cap_cmim w=38u l=38u
.ends gazelle5_core
