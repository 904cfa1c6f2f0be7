Buffer wiring, attempt 1
========================

Each stage's sources in a Metal1 ring round the device, its teeth doubled on Metal2 over
Via1 columns, with Metal1 to Metal3 supply bands filling the top and bottom of the cell
and the gate straps contacted beyond the ring; the PMOS of the output inverter split in
two halves. On a scratch copy of commit 5266efb with that drawing, the wiring bench of
the wired configuration at typical read 1.108, 0.974 and 1.035 ohm for the NMOS sources
of s1, s2 and out, 0.859, 0.727 and 0.947 ohm for their PMOS sources and 0.912 ohm for
the output drains. The buffer configuration's run on the same copy failed DRC (Via1 size
and spacing) and gave a swing of 75.8% of vdd at slow, against 83.6% for the buffer as
drawn before. With every wiring resistor of that netlist divided by 1000 the swing was
still 80.8%, so the rings and bands had added capacitance on s1, s2, og and out. This
drawing was dropped.
