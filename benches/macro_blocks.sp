* Gazelle5 macro blocks without the sequencer, for the benches that need probes
* or a settled bias. The wiring and wire loads match cells/gazelle5.sp.

* supply probes, one a block
Vs_clamp vdd vdd_clamp 0
Vs_bias vdd vdd_bias 0
Vs_core vdd vdd_core 0
Vs_band vdd vdd_band 0
Vs_buffer vdd vdd_buffer 0

Xclamp pd pdb d vdd_clamp 0 gazelle5_clamp
Xbias iref pd pdb fast vbp vdd_bias 0 gazelle5_bias
Xcore dcore gcore vbp vdd_core 0 gazelle5_core
Vcore d dcore 0
Xcoil dcoil g 0 gazelle5_coil
Vcoil d dcoil 0
Xvar g vtune 0 gazelle5_varactor
.include $ROOT/benches/varwell.sp
Xband g band1 band0 pdb vdd_band 0 gazelle5_band
Xbuf g out pd pdb vbp vdd_buffer 0 gazelle5_buffer

Lwg g gwire 0.1n
Rwg gwire gbreak 0.2
* loop break for the double-injection bench; 0 V elsewhere
Vbreak gcore gbreak dc 0 ac 0
Cwb vbp 0 10f
Cwo out 0 5f

* power-down released long ago, fast window over
Vpd pd 0 0
Vfast fast 0 0
