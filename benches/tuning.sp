* Gazelle5 tuning range: every band code at both tune ends, settled bias

.param vtune=0.6 bit1=0 bit0=0
.include $ROOT/benches/bench_pins.sp
.include $ROOT/benches/macro_blocks.sp
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}

* start-up kick into g
Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(d) v(vdd) v(xcore.gp) v(xband.s0) v(xband.s1a) v(xband.en0) v(xband.en1)
let vmax_all = 0
foreach code 0 1 2 3
  foreach tune 0.2 1.0
    let b1 = floor($code/2)
    let b0 = $code - 2*b1
    alterparam bit1=$&b1
    alterparam bit0=$&b0
    alterparam vtune=$tune
    reset
    foreach copy $varwell
      let cell = 1
      while cell <= $varwell_cells
        altermod $copy$&cell$varwell_suffix tlevc=1
        let cell = cell + 1
      end
    end

    * A failed tran would leave the last pass's vectors in place. Destroying them
    * first makes every use below an error instead of a neighbour's value.
    destroy all
    tran 2p 24n 0 2p
    wrdata g_b{$code}_t{$tune}.txt v(g)

    * largest terminal-pair voltage on the sg13_lv devices that see the swing
    let pair = vecmax(abs(v(g)))
    let pair = max(pair, vecmax(abs(v(vdd)-v(d))))
    let pair = max(pair, vecmax(abs(v(g)-v(d))))
    let pair = max(pair, vecmax(abs(v(vdd)-v(xcore.gp))))
    let pair = max(pair, vecmax(abs(v(d)-v(xcore.gp))))
    let pair = max(pair, vecmax(abs(v(xband.s0))))
    let pair = max(pair, vecmax(abs(v(xband.s1a))))
    let pair = max(pair, vecmax(abs(v(xband.en0)-v(xband.s0))))
    let pair = max(pair, vecmax(abs(v(xband.en1)-v(xband.s1a))))
    let pair = max(pair, vecmax(abs(v(d))))
    let vmax_all = max(vmax_all, pair)
  end
end
echo "vmax_lv_v = $&vmax_all"
.endc
.end
