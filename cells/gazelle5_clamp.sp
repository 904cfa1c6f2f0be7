* gazelle5_clamp: power-down parking of the shared core nodes

.subckt gazelle5_clamp pd pdb d vdd vss
* pdb for the band gates, bias and buffer
XPI pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XNI pdb pd vss vss sg13_lv_nmos w=1u l=0.13u

* d to vss; the coil takes g with it. M2 is already off, so nothing fights it.
XND d pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends gazelle5_clamp
