* Gazelle5 buffer alone: output swing at 5 GHz into 20 fF and the next inverter

Vdd vdd 0 {vdd}
* g as the macro's extracted core and tank swing at slow in band 1 (tuning bench at commit
* 9617eb3: 0.349 and 0.326 V peak to peak at tune 0.2 and 1.0 V), 0.34 V peak to peak about
* 0.585 V
Vg g 0 dc 0.585 sin(0.585 0.17 5e9)
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* vbp from the reference current into a copy of the bias cell's diode
Iref vbp 0 100u
XD vbp vbp vdd vdd sg13_lv_pmos w=3.33u l=0.13u

Xbuf g out pd pdb vbp vdd 0 gazelle5_buffer

Cout out 0 20f
* estimated wiring of out beyond the cell, as in the top level
Cwo out 0 5f
XNnext next out 0 0 sg13_lv_nmos w=1u l=0.13u
XPnext next out vdd vdd sg13_lv_pmos w=2u l=0.13u
Cnext next 0 5f

.control
set num_threads=1
save v(out) v(vdd)
tran 1p 8n
meas tran out_high max v(out) from=6n to=8n
meas tran out_low min v(out) from=6n to=8n
meas tran supply avg v(vdd) from=6n to=8n
let swing_pct = (out_high - out_low)/supply*100
echo "buffer_swing_pct = $&swing_pct"
.endc
.end
