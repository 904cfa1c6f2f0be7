* gazelle5_coil: lumped tank coil, kept outside the drawn core

.subckt gazelle5_coil d g vss
* Q of 10 at 5 GHz, so R_s = 2*pi*5G*L/10. L is set last, against the extracted
* capacitance on g, to centre 4.75 to 5.25 GHz between the fast and slow corners.
L1 d mid 0.8642n
R1 mid g 2.715
* winding capacitance to the substrate, each end
C1 d vss 20f
C2 g vss 20f
.ends gazelle5_coil
