* gazelle5_band: two binary-weighted cap_cmim bits on g

.subckt gazelle5_band g band1 band0 pdb vdd vss
* unit 130 fF with a 70 um switch. 108 fF units left the fast corner 1% short of
* the low end, once the range had 2% to spare at each end. With 40 um switches the loop
* gain at ss, 1.08 V and 85 C in code 3 was 13% below that with ideal ones. A wider
* switch costs the top of the range its off capacitance.
XC0 g s0 cap_cmim w=9.3u l=9.3u
XS0 s0 en0 vss vss sg13_lv_nmos w=70u l=0.13u ng=12
XC1A g s1a cap_cmim w=9.3u l=9.3u
XS1A s1a en1 vss vss sg13_lv_nmos w=70u l=0.13u ng=12
XC1B g s1b cap_cmim w=9.3u l=9.3u
XS1B s1b en1 vss vss sg13_lv_nmos w=70u l=0.13u ng=12

* Off drains rest at g's DC level (near vdd/2) rather than at vdd, so their swing
* stays inside 0.1 to 1.1 V. 50 kohm is some 170 times the unit's reactance.
XR0 s0 g vss rppd w=0.5u l=96u
XR1A s1a g vss rppd w=0.5u l=96u
XR1B s1b g vss rppd w=0.5u l=96u

* enable = band AND pdb, so every switch is off in power-down
XN0A n0 band0 x0 vss sg13_lv_nmos w=1u l=0.13u
XN0B x0 pdb vss vss sg13_lv_nmos w=1u l=0.13u
XP0A n0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP0B n0 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XN0C en0 n0 vss vss sg13_lv_nmos w=1u l=0.13u
XP0C en0 n0 vdd vdd sg13_lv_pmos w=2u l=0.13u

XN1A n1 band1 x1 vss sg13_lv_nmos w=1u l=0.13u
XN1B x1 pdb vss vss sg13_lv_nmos w=1u l=0.13u
XP1A n1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP1B n1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1C en1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
XP1C en1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends gazelle5_band
