* Gazelle5 start-up loop gain by double injection at the core's gate
* x is the core's gate (load side) and y the g network that drives it.

.param vtune=0.6 bit1=0 bit0=0
.include $ROOT/benches/bench_pins.sp
.include $ROOT/benches/macro_blocks.sp
* One instance of M1 and M2 in the simulated netlist, made by make layout, comes in
* through the configuration's [spice] include, next to the netlist that it names.
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}
Iinject 0 gcore dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let margin_all = 10
foreach code 0 3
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

    op
    * headroom of the header: V_SD above V_SD,sat
    let margin = v(vdd) - v(d) - @{$m2_device}[vdss]
    let margin_all = min(margin_all, margin)

    alter vbreak ac=1
    alter iinject ac=0
    ac lin 601 2g 8g
    let vx = v(gcore)
    let vy = v(gbreak)
    wrdata loop_v_b{$code}_t{$tune}.txt vx vy

    alter vbreak ac=0
    alter iinject ac=1
    ac lin 601 2g 8g
    let ix = 1 - i(vbreak)
    let iy = -i(vbreak)
    wrdata loop_i_b{$code}_t{$tune}.txt ix iy
  end
end
let headroom = margin_all*1000
echo "headroom_mv = $&headroom"
.endc
.end
