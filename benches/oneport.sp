* Gazelle5 one-port conductance of the core at the drain
* The macro's blocks are placed as in the top level, with 0 V probes in the core's and
* the coil's drain leads, so the transistor currents are measured apart from the tank.

.param vtune=0.6
.include $ROOT/benches/bench_pins.sp

* macro blocks, mid band, tune 0.6 V, settled bias
.include $ROOT/benches/macro_blocks.sp

Vb1 band1 0 0
Vb0 band0 0 {vdd}

* test current into d
Iac 0 d dc 0 ac 1

.control
foreach model $varwell
  altermod $model tlevc=1
end
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 901 1g 10g
let y_core = i(vcore)/v(d)
let z_branch = v(d)/i(vcoil)
let y_total = 1/v(d)
wrdata oneport.txt y_core z_branch y_total
.endc
.end
