* Gazelle5 tank elements at g: band bits and varactor, capacitance and Q at 5 GHz

.param vdd_pin=1.2 bit1=0 bit0=0 vtune=0.6
Vdd vdd 0 {vdd}

* g held at M1's gate bias, 1 V of AC for admittance in siemens
Vband gb 0 dc 0.55 ac 1
Xband gb band1 band0 vdd vdd 0 gazelle5_band
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}

Vvar gv 0 dc 0.55 ac 1
Vtune_src vtune_src 0 {vtune}
Rloop vtune_src vtune 5k
Xvar gv vtune 0 gazelle5_varactor
.include $ROOT/benches/varwell.sp

.control
set num_threads=1
let w = 2*pi*5e9

* band bits, each on and off
let cband = vector(4)
let qband = vector(4)
foreach code 0 1 2 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  alterparam bit1=$&b1
  alterparam bit0=$&b0
  reset
  foreach copy $varwell
    let cell = 1
    while cell <= $varwell_cells
      altermod $copy$&cell$varwell_suffix tlevc=1
      let cell = cell + 1
    end
  end
  ac lin 1 5e9 5e9
  let y = -i(vband)
  let cband[$code] = imag(y)/w
  let qband[$code] = imag(y)/real(y)
  destroy
end
let unit0 = (cband[1] - cband[0])*1e15
let unit1 = (cband[2] - cband[0])*1e15
let band_off_ff = cband[0]*1e15
let band_q_min = min(qband[0], min(qband[1], min(qband[2], qband[3])))
echo "band_bit0_ff = $&unit0"
echo "band_bit1_ff = $&unit1"
echo "band_off_ff = $&band_off_ff"
let ratio = unit1/unit0
echo "band_bit_ratio = $&ratio"
echo "band_q_min = $&band_q_min"

* varactor over the tune range, well driven through the loop filter's resistance
let cvar = vector(3)
let qvar = vector(3)
let index = 0
foreach tune 0.2 0.6 1.0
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
  let y = -i(vvar)
  let cvar[index] = imag(y)/w
  let qvar[index] = imag(y)/real(y)
  let index = index + 1
  destroy
end
let var_high_ff = cvar[0]*1e15
let var_low_ff = cvar[2]*1e15
let var_swing_ff = (cvar[0] - cvar[2])*1e15
let var_q_min = min(qvar[0], min(qvar[1], qvar[2]))
echo "var_c_tune02_ff = $&var_high_ff"
echo "var_c_tune10_ff = $&var_low_ff"
echo "var_swing_ff = $&var_swing_ff"
echo "var_q_min = $&var_q_min"
.endc
.end
