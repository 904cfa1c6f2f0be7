* gazelle5_bias: PMOS mirror diode for the core header, with its filter and power-down

.subckt gazelle5_bias iref pd pdb fast vbp vdd vss
* iref pin cut from the diode node in power-down, so the external sink draws nothing.
* 16 um, because the 3.33 um diode sits lower than a 5 um one and the iref sink
* needs every mV at ss, -20 C (8 um left it -29 mV with a 2.5 um diode).
XSW iref pdb dn vss sg13_lv_nmos w=16u l=0.13u

* one 3.33 um finger against M2's 64, for 6.2 mA in the resting core from 100 uA
XD dn dn vdd vdd sg13_lv_pmos w=3.33u l=0.13u

* R_f 6 Mohm against C_byp 1.8 pF plus M2's gate (about 0.8 pF): corner near 10 kHz.
* At 4.7 Mohm vbp had 4.6 nV/rtHz at 1 MHz at ff, 85 C, too close to 5. C_byp is kept
* small because the 100 uA from the pin has to slew all of it by about 0.6 V inside
* the fast window.
XRF dn vbp vss rppd w=0.5u l=11500u
XCB vbp vdd cap_cmim w=34.6u l=34.6u

* fast-charge switch across R_f, closed while fast is high
* A transmission gate, because dn sits mid-rail: at slow it rests near 0.36 V, where
* only the NMOS conducts, and at fast near 0.77 V, where the PMOS takes over. The
* NMOS is 12 um rather than 32 um because its charge kicked vbp 5 mV low at slow
* when the gate opened, against 1 mV now.
XFI fastb fast vdd vdd sg13_lv_pmos w=2u l=0.13u
XFN fastb fast vss vss sg13_lv_nmos w=1u l=0.13u
XFP dn fastb vbp vdd sg13_lv_pmos w=16u l=0.13u
XFM dn fast vbp vss sg13_lv_nmos w=12u l=0.13u

* Park. XPD pulls dn to vdd and the closed fast switch takes vbp with it, which turns
* M2 off. On dn, the diode's low-impedance node, its off leakage moves nothing, where
* on vbp it would run through R_f.
* 2 um brings the supply below 10 uA 22 ns after pd rises at slow. 4 um is quicker,
* but leaves the buffer's nodes further from their park levels by then.
XPD dn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* XPK holds vbp at vdd by itself should fast ever be low in power-down.
* Long channel, because at 0.13 um its off leakage through R_f left vbp 12 mV off at ff, 85 C.
XPK vbp pdb vdd vdd sg13_lv_pmos w=1u l=1u
.ends gazelle5_bias
