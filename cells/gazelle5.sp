* gazelle5: top level, blocks and estimated wire loads only

.subckt gazelle5 vdd vss iref vtune band1 band0 pd ref out ready
Xclamp pd pdb d vdd vss gazelle5_clamp
Xseq pd ref fast ready vdd vss gazelle5_seq
Xbias iref pd pdb fast vbp vdd vss gazelle5_bias
Xcore d gcore vbp vdd vss gazelle5_core
Xcoil d g vss gazelle5_coil
Xvar g vtune vss gazelle5_varactor
Xband g band1 band0 pdb vdd vss gazelle5_band
Xbuf g out pd pdb vdd vss gazelle5_buffer

* estimated wiring, until the parent cell is drawn
* g runs about 200 um of TopMetal2 from the core to the varactor, band and buffer
Lwg g gwire 0.1n
Rwg gwire gcore 0.2
Cwg g vss 30f
* d strap between M1, M2 and C_d
Cwd d vss 20f
* vbp and out
Cwb vbp vss 10f
Cwo out vss 5f
.ends gazelle5
