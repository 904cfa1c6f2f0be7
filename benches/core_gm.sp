* Gazelle5 core alone: transconductance from g to d at 5 GHz, M2 mirrored as in the macro

Vdd vdd 0 {vdd}

* bias diode with the reference current, as in gazelle5_bias
Iref vbp 0 100u
XD vbp vbp vdd vdd sg13_lv_pmos w=3.33u l=0.13u

Xcore d g vbp vdd 0 gazelle5_core

* The coil closes the DC loop from d to g and is open at 5 GHz; d is held at AC ground
* through a sense source, and g is driven through a large coupling capacitor.
Lcoil d g 1
Cground d sense 1
Vsense sense 0 0
Cdrive g drive 1
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
op
let id_ma = -i(vdd)*1e3
echo "core_supply_ma = $&id_ma"
ac lin 1 5e9 5e9
let gm_ms = -real(i(vsense))*1e3
let c_in_ff = imag(-i(vdrive))/(2*pi*5e9)*1e15
echo "core_gm_ms = $&gm_ms"
echo "core_c_g_ff = $&c_in_ff"
.endc
.end
