* gazelle5: top level, blocks and estimated wire loads only

.subckt gazelle5 vdd vss iref vtune band1 band0 pd ref out ready
Xclamp pd pdb d vdd vss gazelle5_clamp
Xseq pd ref fast ready vdd vss gazelle5_seq
Xbias iref pd pdb fast vbp vdd vss gazelle5_bias
Xcore d gcore vbp vdd vss gazelle5_core
Xcoil d g vss gazelle5_coil
Xvar g vtune vss gazelle5_varactor
Xband g band1 band0 pdb vdd vss gazelle5_band
Xbuf g out pd pdb vbp vdd vss gazelle5_buffer

* The g run and the d strap are drawn inside the core, band and varactor cells, and
* their capacitance comes from extraction. Magic extracts no inductance or resistance
* here, so the g run's 0.1 nH and 0.2 ohm stay as estimates (about 200 um of TopMetal1).
Lwg g gwire 0.1n
Rwg gwire gcore 0.2
* estimated wiring of the nets that leave the drawn cells: vbp and out
Cwb vbp vss 10f
Cwo out vss 5f
.ends gazelle5
