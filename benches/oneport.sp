* Gazelle5 one-port conductance of the core at the drain
* The macro's blocks are placed as in the top level, with 0 V probes in the core's and
* the coil's drain leads, so the transistor currents are measured apart from the tank.

.param vtune=0.6
.include $ROOT/benches/bench_pins.sp

* macro blocks, mid band, tune 0.6 V, settled bias
.include $ROOT/benches/macro_blocks.sp
* One instance of M1 and M2 in the simulated netlist, made by make layout, comes in
* through the configuration's [spice] include, next to the netlist that it names.

Vb1 band1 0 0
Vb0 band0 0 {vdd}

* test current into d
Iac 0 d dc 0 ac 1

.control
foreach copy $varwell
  let cell = 1
  while cell <= $varwell_cells
    altermod $copy$&cell$varwell_suffix tlevc=1
    let cell = cell + 1
  end
end
set num_threads=1
set wr_singlescale
set wr_vecnames

* G_m0 for the overlay with equations (1) and (4): M1's gm plus M2's, scaled by the
* share of the g swing that C_c passes to M2's gate at 5 GHz
op
let gm1 = @{$m1_device}[gm]*$m1_instances
let gm2 = @{$m2_device}[gm]*$m2_instances

ac lin 901 1g 10g
let share = abs(v(xcore.gp)/v(gcore))
meas ac gp_share find share at=5e9
let gm0 = op1.gm1 + op1.gm2*gp_share
let gm1_ms = op1.gm1*1e3
let gm2_ms = op1.gm2*1e3
let gm0_ms = gm0*1e3
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gm0_ms = $&gm0_ms"
let y_core = i(vcore)/v(d)
let z_branch = v(d)/i(vcoil)
let y_total = 1/v(d)
wrdata oneport.txt y_core z_branch y_total
.endc
.end
