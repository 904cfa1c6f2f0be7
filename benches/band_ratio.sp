* Gazelle5 band bits alone: capacitance step of each bit at 5 GHz

.param bit1=0 bit0=0
Vdd vdd 0 {vdd}

* g held at M1's gate bias, 1 V of AC for admittance in siemens
Vband gb 0 dc 0.55 ac 1
Xband gb band1 band0 vdd vdd 0 gazelle5_band
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}

.control
set num_threads=1
let w = 2*pi*5e9
let cband = vector(4)
foreach code 0 1 2
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  alterparam bit1=$&b1
  alterparam bit0=$&b0
  reset
  ac lin 1 5e9 5e9
  let cband[$code] = imag(-i(vband))/w
  destroy
end
let unit0 = (cband[1] - cband[0])*1e15
let unit1 = (cband[2] - cband[0])*1e15
let ratio = unit1/unit0
echo "band_bit0_ff = $&unit0"
echo "band_bit1_ff = $&unit1"
echo "band_bit_ratio = $&ratio"
.endc
.end
