* gazelle5_core, written in the form Magic's extraction takes, with fingers in both
* orientations, an edge finger with larger source junctions and a split line
.subckt gazelle5_core d g vbp vdd vss
X0 vss g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 d g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X2 vdd gp d vdd sg13_lv_pmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.33u l=0.13u pre_layout=0
X3 d g vss vss sg13_lv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 d gp vdd vdd sg13_lv_pmos ad=0.6p pd=3.7u as=0.9p ps=5.5u w=3.33u l=0.13u pre_layout=0
X5 d g vss vss sg13_lv_nmos ad=0.5p pd=3.2u as=0.5p ps=3.2u w=2u l=0.13u pre_layout=0
X6 g gp cap_cmim l=11.5u w=11.5u
X7 gp vbp vss rppd l=2.5u w=0.5u b=0
Rfloat0 net_57 0 1e15
Cw0 d g 4.55836e-15
Cw1 d vss 6.72734e-14
Cw2 g vss 1.88627e-14
.ends gazelle5_core
