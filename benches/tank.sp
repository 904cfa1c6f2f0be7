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
* The kit's svaricap well diode (vj = 0.1 V at default TLEVC) reaches a negative junction
* potential above 52.5 C and turns every analysis into NaN. Each deck re-applies
* TLEVC = 1 to those diode models after every reset, the temperature law the kit's
* own bug report proposes. See the design notes.
.control
set varwell = ( xvar.xv1:dsubw xvar.xv2:dsubw xvar.xv3:dsubw xvar.xv4:dsubw xvar.xv5:dsubw xvar.xv6:dsubw xvar.xv7:dsubw xvar.xv8:dsubw xvar.xv9:dsubw xvar.xv10:dsubw xvar.xv11:dsubw xvar.xv12:dsubw xvar.xv13:dsubw xvar.xv14:dsubw xvar.xv15:dsubw xvar.xv16:dsubw xvar.xv17:dsubw xvar.xv18:dsubw xvar.xv19:dsubw xvar.xv20:dsubw xvar.xv21:dsubw xvar.xv22:dsubw xvar.xv23:dsubw xvar.xv24:dsubw xvar.xv25:dsubw xvar.xv26:dsubw xvar.xv27:dsubw xvar.xv28:dsubw xvar.xv29:dsubw xvar.xv30:dsubw xvar.xv31:dsubw xvar.xv32:dsubw xvar.xv33:dsubw xvar.xv34:dsubw xvar.xv35:dsubw xvar.xv36:dsubw xvar.xv37:dsubw xvar.xv38:dsubw xvar.xv39:dsubw xvar.xv40:dsubw )
.endc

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
  foreach model $varwell
    altermod $model tlevc=1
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
  foreach model $varwell
    altermod $model tlevc=1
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
