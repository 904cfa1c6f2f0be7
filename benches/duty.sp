* Gazelle5 buffer duty cycle into the out load, settled bias

.param vtune=0.6
.include $ROOT/benches/bench_pins.sp
.include $ROOT/benches/macro_blocks.sp

* mid band code
Vb1 band1 0 0
Vb0 band0 0 {vdd}

* start from the operating point with a 50 fC kick into g (1 mA for 50 ps at 0.1 ns)
Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)

.control
set num_threads=1
foreach copy $varwell
  let cell = 1
  while cell <= $varwell_cells
    altermod $copy$&cell$varwell_suffix tlevc=1
    let cell = cell + 1
  end
end
set wr_singlescale
set wr_vecnames
save v(out)

* The buffer's R_fb and C_ac settle in about 15 ns; the last 4 ns hold 20 cycles.
* A 2 ps step reads 51.047% against 51.069% at 1 ps (typical, nominal sample) in 62% of the time.
tran 2p 30n 26n 2p
wrdata duty.txt v(out)
.endc
.end
