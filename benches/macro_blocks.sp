* Gazelle5 macro blocks without the sequencer, for the benches that need probes
* or a settled bias. The wiring and wire loads match cells/gazelle5.sp.

Xclamp pd pdb d vdd 0 gazelle5_clamp
Xbias iref pd pdb fast vbp vdd 0 gazelle5_bias
Xcore dcore gcore vbp vdd 0 gazelle5_core
Vcore d dcore 0
Xcoil dcoil g 0 gazelle5_coil
Vcoil d dcoil 0
Xvar g vtune 0 gazelle5_varactor
* The kit's svaricap well diode (vj = 0.1 V at default TLEVC) reaches a negative junction
* potential above 52.5 C and turns every analysis into NaN. Each deck re-applies
* TLEVC = 1 to those diode models after every reset, the temperature law the kit's
* own bug report proposes. See the design notes.
.control
set varwell = ( xvar.xv1:dsubw xvar.xv2:dsubw xvar.xv3:dsubw xvar.xv4:dsubw xvar.xv5:dsubw xvar.xv6:dsubw xvar.xv7:dsubw xvar.xv8:dsubw xvar.xv9:dsubw xvar.xv10:dsubw xvar.xv11:dsubw xvar.xv12:dsubw xvar.xv13:dsubw xvar.xv14:dsubw xvar.xv15:dsubw xvar.xv16:dsubw xvar.xv17:dsubw xvar.xv18:dsubw xvar.xv19:dsubw xvar.xv20:dsubw xvar.xv21:dsubw xvar.xv22:dsubw xvar.xv23:dsubw xvar.xv24:dsubw xvar.xv25:dsubw xvar.xv26:dsubw xvar.xv27:dsubw xvar.xv28:dsubw xvar.xv29:dsubw xvar.xv30:dsubw xvar.xv31:dsubw xvar.xv32:dsubw xvar.xv33:dsubw xvar.xv34:dsubw xvar.xv35:dsubw xvar.xv36:dsubw xvar.xv37:dsubw xvar.xv38:dsubw xvar.xv39:dsubw xvar.xv40:dsubw )
.endc
Xband g band1 band0 pdb vdd 0 gazelle5_band
Xbuf g out pd pdb vdd 0 gazelle5_buffer

Lwg g gwire 0.1n
Rwg gwire gbreak 0.2
* loop break for the double-injection bench; 0 V elsewhere
Vbreak gcore gbreak dc 0 ac 0
Cwg g 0 30f
Cwd d 0 20f
Cwb vbp 0 10f
Cwo out 0 5f

* power-down released long ago, fast window over
Vpd pd 0 0
Vfast fast 0 0
