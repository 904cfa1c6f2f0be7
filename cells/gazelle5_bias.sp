* gazelle5_bias: PMOS mirror diode for the core header, with its filter and power-down

.subckt gazelle5_bias iref pd pdb fast vbp vdd vss
* iref pin cut from the diode node in power-down, so the external sink draws nothing
XSW iref pdb dn vss sg13_lv_nmos w=4u l=0.13u

* one 5 um finger against M2's 60, for 6 mA in the core from 100 uA
XD dn dn vdd vdd sg13_lv_pmos w=5u l=0.13u

* R_f about 1.9 Mohm and C_byp 3 pF: corner near 28 kHz, and R_f's own noise
* on vbp is about 3.5 nV/rtHz at 1 MHz
XRF dn vbp vss rppd w=0.5u l=3650u
XCB vbp vdd cap_cmim w=44.7u l=44.7u

* fast-charge switch across R_f, closed while fast is high. C_byp slews
* about 0.65 V in 20 ns at 100 uA, inside the fast window.
XFI fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u
XFN fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XFS dn fastb vbp vdd sg13_lv_pmos w=4u l=0.13u

* vbp parked at vdd, which turns M2 off; dn follows through the closed fast switch
XPK vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends gazelle5_bias
