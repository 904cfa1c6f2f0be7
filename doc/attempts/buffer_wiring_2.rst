Buffer wiring, attempt 2
========================

Each stage wired as two interleaved combs, sources out over a poly gate strap contacted
beyond both ends of the device into a Metal1 and Metal2 column down to a Metal1 to
TopMetal1 supply band, drains the other way to a bar at the middle, both combs on Metal1
and Metal2 over Via1 columns, the ports at the middle of the bands. On commit 5266efb
with this drawing in the working tree, the wiring bench at typical read 1.666, 1.579 and
1.375 ohm for the NMOS sources of s1, s2 and out, 1.530, 1.486 and 1.077 ohm for their
PMOS sources and 0.931 ohm for the output drains; the buffer configuration gave 80.1%
of vdd at slow, 85.7% with every wiring resistor divided by 1000. Magic's
capacitance-only extraction put 4.7, 4.5 and 6.5 fF more wiring on s1, s2 and out than
the buffer as drawn before. Taking the Metal2 strips off the drains alone brought the
swing to 89.1% and the output drains to 2.547 ohm, with the sources unchanged.
