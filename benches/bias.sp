* Gazelle5 bias block: vbp noise, wake-up and headroom

.param vtune=0.6 t_release=0 t_fast=0
.include $ROOT/benches/bench_pins.sp

* out is not driven here
Rout out 0 1meg

* bias with its own supply probe
Vpbias vdd vddb 0
Xbias iref pd pdb fast vbp vddb 0 gazelle5_bias

* The core stands in as M2's gate load (M2, R_b, C_c), with d and g held at their
* running level near vdd/2.
Xcore d g vbp vdd 0 gazelle5_core
Vd d 0 {vdd/2}
Vg g 0 {vdd/2}

* pdb from the macro's own inverter; the clamp's d pin lands on the held drain
Xclamp pd pdb d vdd 0 gazelle5_clamp

* pd and fast from 1 kohm drivers with 100 ps edges. The DC values give the
* settled active state for op and .noise; the transient starts in power-down.
Vpd pd_src 0 dc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0)
Rpd pd_src pd 1k
Vfast fast_src 0 dc 0 pwl(0 {vdd} {t_release+t_fast} {vdd} {t_release+t_fast+100p} 0)
Rfast fast_src fast 1k

.control
set num_threads=1
set sqrnoise
set t_release = 50e-9
set t_fast = 44.8e-9

* settled active state
op
let vbp_final = v(vbp)
set vbp_final = "$&vbp_final"
let headroom_diode = (v(vdd) - v(xbias.dn) - @n.xbias.xd.nsg13_lv_pmos[vdss])*1000
let headroom_sink = (v(iref) - @n.xmsink.nsg13_lv_nmos[vdss])*1000
let drop_switch = (v(xbias.dn) - v(iref))*1000
let headroom = min(headroom_diode, headroom_sink)
echo "vbp_v = $&vbp_final"
echo "headroom_diode_mv = $&headroom_diode"
echo "headroom_sink_mv = $&headroom_sink"
echo "headroom_mv = $&headroom"
echo "switch_drop_mv = $&drop_switch"

* vbp noise at 1 MHz
* The sweep is 20 kHz wide, so each device's integrated share over 20 kHz gives its density.
alter Iref_in ac=1
noise v(vbp) Iref_in lin 3 0.99meg 1.01meg 1
let vbp_noise = sqrt(noise1.onoise_spectrum[1])*1e9
setplot noise2
* Quoted, because the name holds dots; the OSDI resistor's total also ends in a space.
let rf_share = "onoise_total_n.xbias.xrf.nr1 "
let rf_noise = sqrt(rf_share/20e3)*1e9
echo "vbp_noise_nv = $&vbp_noise"
echo "rf_noise_nv = $&rf_noise"
alter Iref_in ac=0

* wake-up from power-down
alterparam t_release = $t_release
alterparam t_fast = $t_fast
reset
save v(vbp) v(xbias.dn) i(vpbias)
tran 20p 400n
let vbp_final = $vbp_final
let release = $t_release
let fast_open = $t_release + $t_fast
let band = 0.01*vbp_final
meas tran vbp_open find v(vbp) at=$&fast_open
let error_open = (vbp_open - vbp_final)*1000
echo "vbp_error_at_fast_open_mv = $&error_open"
let outside = abs(v(vbp) - vbp_final) gt band
let settle = (vecmax(time*outside) - release)*1e9
echo "vbp_settle_ns = $&settle"
meas tran i_bias avg i(vpbias) from=350n to=400n
let bias_current = i_bias*1e6
echo "i_bias_ua = $&bias_current"
.endc
.end
