* Gazelle5 power-down supply current with ref and iref running

.param vtune=0.6
.include $ROOT/benches/bench_pins.sp

* macro supply, one 0 V probe a block
Vmacro vdd vddm 0
Vp_clamp vddm vdd_clamp 0
Vp_bias vddm vdd_bias 0
Vp_core vddm vdd_core 0
Vp_band vddm vdd_band 0
Vp_buffer vddm vdd_buffer 0

* blocks as in cells/gazelle5.sp, with probes on the park paths
Xclamp pd pdb d_clamp vdd_clamp 0 gazelle5_clamp
Vp_park_d d d_clamp 0
Xbias iref_bias pd pdb fast vbp vdd_bias 0 gazelle5_bias
Vp_iref iref_bias iref 0
Xcore d gcore vbp_core vdd_core 0 gazelle5_core
Vp_park_vbp vbp vbp_core 0
Xcoil d g 0 gazelle5_coil
Xvar g vtune 0 gazelle5_varactor
.include $ROOT/benches/varwell.sp
Xband g band1 band0 pdb vdd_band 0 gazelle5_band
Xbuf g out pd pdb vbp vdd_buffer 0 gazelle5_buffer
* R_fb's segment at fb, named from the extracted netlist
.include $ROOT/build/probes/buffer.sp

Lwg g gwire 0.1n
Rwg gwire gcore 0.2
Cwb vbp 0 10f
Cwo out 0 5f

* sequencer, on its own probe; it holds fast high in power-down
.include $ROOT/cells/gazelle5_seq.sp
.include $ROOT/build/flow/gazelle5_seq_logic.sp
Vp_seq vddm vdd_seq 0
Xseq pd ref fast ready vdd_seq 0 gazelle5_seq
Cready ready 0 10f

* pd held high by a kit inverter on the bench supply
Vpd_in pd_in 0 0
XPpd pd pd_in vdd vdd sg13_lv_pmos w=2u l=0.13u
XNpd pd pd_in 0 0 sg13_lv_nmos w=1u l=0.13u

* ref at 156.25 MHz through 50 ohm with 50 ps edges
Vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Rref ref_src ref 50

* mid band code
Vb1 band1 0 0
Vb0 band0 0 {vdd}

.control
set num_threads=1
foreach copy $varwell
  let cell = 1
  while cell <= $varwell_cells
    altermod $copy$&cell$varwell_suffix tlevc=1
    let cell = cell + 1
  end
end
save i(vp_seq) v(fast) i(vmacro) i(vp_clamp) i(vp_bias) i(vp_core) i(vp_band) i(vp_buffer)
+ i(vp_park_d) i(vp_iref) i(vp_park_vbp) @{$rfb_device}[ibody] v(out) v(ref)

* 1 us of settling, then the average over the last ten ref cycles
tran 20p 1.064u 0 1n
meas tran i_vdd avg i(vmacro) from=1u to=1.064u
meas tran i_clamp avg i(vp_clamp) from=1u to=1.064u
meas tran i_bias avg i(vp_bias) from=1u to=1.064u
meas tran i_m2 avg i(vp_core) from=1u to=1.064u
meas tran i_band avg i(vp_band) from=1u to=1.064u
meas tran i_buffer avg i(vp_buffer) from=1u to=1.064u
meas tran i_park_d avg i(vp_park_d) from=1u to=1.064u
meas tran i_iref avg i(vp_iref) from=1u to=1.064u
meas tran i_park_vbp avg i(vp_park_vbp) from=1u to=1.064u
meas tran i_rfb_body avg @{$rfb_device}[ibody] from=1u to=1.064u
meas tran v_out avg v(out) from=1u to=1.064u
meas tran ref_high max v(ref) from=1u to=1.064u
meas tran i_seq avg i(vp_seq) from=1u to=1.064u
meas tran fast_low min v(fast) from=1u to=1.064u

let figure = i_vdd*1e6
echo "i_vdd_ua = $&figure"
let figure = i_m2*1e9
echo "i_m2_na = $&figure"
let figure = i_park_d*1e9
echo "i_clamp_park_na = $&figure"
let figure = i_park_vbp*1e9
echo "i_bias_park_na = $&figure"
* Its own vector, so that a failed meas can't print the figure above.
let i_rfb_na = $rfb_sign*i_rfb_body*1e9
echo "i_rfb_na = $&i_rfb_na"
let figure = i_iref*1e9
echo "i_iref_pin_na = $&figure"
let figure = i_bias*1e9
echo "i_bias_block_na = $&figure"
let figure = i_buffer*1e9
echo "i_buffer_block_na = $&figure"
let figure = i_band*1e9
echo "i_band_block_na = $&figure"
let figure = i_clamp*1e9
echo "i_clamp_block_na = $&figure"
let figure = v_out*1000
echo "out_mv = $&figure"
let figure = i_seq*1e9
echo "i_seq_na = $&figure"
let figure = fast_low*1000
echo "fast_low_mv = $&figure"
.endc
.end
