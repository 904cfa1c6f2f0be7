* gazelle5_core: complementary Colpitts pair with the drain divider

.subckt gazelle5_core d g vbp vdd vss
* M1 is diode-connected through the coil; 240 um keeps V_GS near 0.55 V at 6 mA
XM1 d g vss vss sg13_lv_nmos w=240u l=0.13u ng=48
* M2 is the header, mirrored 60:1 from the bias diode's single 5 um finger
XM2 d gp vdd vdd sg13_lv_pmos w=300u l=0.13u ng=60

* C_c about 0.2 pF, two thirds of M2's gate capacitance: gp takes some 40% of the g swing,
* so M2 stays a current limit (at 1 pF the swing ran rail to rail at 28 mA)
XCC g gp cap_cmim w=11.5u l=11.5u
* R_b low enough that gp follows the filtered vbp at 1 MHz
XRB gp vbp vss rppd w=0.5u l=2.5u

* C_d sets the oscillation just above the series resonance (C_d/C_g near 10)
XCD1 d vss cap_cmim w=38u l=38u
XCD2 d vss cap_cmim w=38u l=38u
XCD3 d vss cap_cmim w=38u l=38u
XCD4 d vss cap_cmim w=38u l=38u
.ends gazelle5_core
