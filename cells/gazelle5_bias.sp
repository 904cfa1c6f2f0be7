* gazelle5_bias: PMOS mirror diode for the core header, with its filter and power-down

.subckt gazelle5_bias iref pd pdb fast vbp vdd vss
* iref pin cut from the diode node in power-down, so the external sink draws nothing.
* At 4 um its drop left the iref sink 11 mV of headroom at ss, -20 C; 8 um leaves 44 mV.
XSW iref pdb dn vss sg13_lv_nmos w=8u l=0.13u

* one 5 um finger against M2's 60, for 6 mA in the core from 100 uA
XD dn dn vdd vdd sg13_lv_pmos w=5u l=0.13u

* R_f 6 Mohm against C_byp 1.8 pF plus M2's gate (about 0.8 pF): corner near 10 kHz.
* At 4.7 Mohm vbp had 4.6 nV/rtHz at 1 MHz at ff, 85 C, too close to 5. C_byp is kept
* small because the 100 uA from the pin has to slew all of it by about 0.6 V inside
* the fast window.
XRF dn vbp vss rppd w=0.5u l=11500u
XCB vbp vdd cap_cmim w=34.6u l=34.6u

* fast-charge switch across R_f, closed while fast is high
* A transmission gate, because dn sits only some 0.6 V below vdd and a lone PMOS
* switch there stays near threshold (it left vbp 80 mV short when fast opened).
* Wide because the diode steals the sink current whenever dn runs ahead of vbp;
* at ss, -20 C, doubling it from 8/16 um cut the residual at fast open from 23 to 18 mV.
XFI fastb fast vdd vdd sg13_lv_pmos w=2u l=0.13u
XFN fastb fast vss vss sg13_lv_nmos w=1u l=0.13u
XFP dn fastb vbp vdd sg13_lv_pmos w=16u l=0.13u
XFM dn fast vbp vss sg13_lv_nmos w=32u l=0.13u

* vbp parked at vdd, which turns M2 off; dn follows through the closed fast switch.
* Long channel, because at 0.13 um its off leakage through R_f left vbp 12 mV off at ff, 85 C.
XPK vbp pdb vdd vdd sg13_lv_pmos w=1u l=1u
.ends gazelle5_bias
