* Gazelle5 varactor alone: capacitance at g at 5 GHz over the tune range

.param vtune=0.6
Vvar gv 0 dc 0.55 ac 1
Vtune_src vtune_src 0 {vtune}
Rloop vtune_src vtune 5k
Xvar gv vtune 0 gazelle5_varactor
.include $ROOT/benches/varwell.sp

.control
set num_threads=1
let w = 2*pi*5e9
let cvar = vector(2)
let index = 0
foreach tune 0.2 1.0
  alterparam vtune=$tune
  reset
  foreach copy $varwell
    let cell = 1
    while cell <= $varwell_cells
      altermod $copy$&cell$varwell_suffix tlevc=1
      let cell = cell + 1
    end
  end
  ac lin 1 5e9 5e9
  let cvar[index] = imag(-i(vvar))/w
  let index = index + 1
  destroy
end
let var_high_ff = cvar[0]*1e15
let var_low_ff = cvar[1]*1e15
let var_swing_ff = (cvar[0] - cvar[1])*1e15
echo "var_c_tune02_ff = $&var_high_ff"
echo "var_c_tune10_ff = $&var_low_ff"
echo "var_swing_ff = $&var_swing_ff"
.endc
.end
