* gazelle5_core: complementary Colpitts pair with the drain divider

.subckt gazelle5_core d g vbp vdd vss
* M1 is diode-connected through the coil. 300 um keeps V_GS near 0.57 V at 6.2 mA; at
* 240 um the loop gain with the drawn wiring fell below 1 at ss, 1.08 V and 85 C.
XM1 d g vss vss sg13_lv_nmos w=300u l=0.13u ng=60
* M2 is the header, mirrored 64:1 from the bias diode's single 3.33 um finger: 6.2 mA at
* rest and 6.6 mA oscillating at typical. Its gate follows g through C_c, so its mean
* current rises with the amplitude. Wider fingers at a lower current density let it rise
* further (5 um: 7.8 mA), narrower ones starve the iref sink at slow (2.5 um: -29 mV).
XM2 d gp vdd vdd sg13_lv_pmos w=213.12u l=0.13u ng=64

* C_c about 63 fF, a third of M2's gate capacitance, so gp carries a fifth of the g swing.
* At 0.2 pF M2's share of the loop gain was larger, but its current rose with the
* amplitude by 1.3 mA at typical, and by hand the series pair put some 70 fF more on g,
* which the tuning range now spends on M1 and the band switches.
XCC g gp cap_cmim w=6.5u l=6.5u
XRB gp vbp vss rppd w=0.5u l=2.5u

* C_d sets the oscillation just above the series resonance (C_d/C_g near 10)
XCD1 d vss cap_cmim w=38u l=38u
XCD2 d vss cap_cmim w=38u l=38u
XCD3 d vss cap_cmim w=38u l=38u
XCD4 d vss cap_cmim w=38u l=38u
.ends gazelle5_core
