Buffer wiring, attempt 3
========================

Attempt 2 with the drains on Metal1 alone and via arrays into the coupling caps: three
cuts a level from s1 into the second stage's caps, two by two from s2 into the output
cap, two a level in the stacks from the caps' bottom plates to the gates. On commit
5266efb with this drawing in the working tree, the wiring bench at typical read 1.666,
1.580 and 1.375 ohm for the NMOS sources of s1, s2 and out, 1.530, 1.486 and 1.077 ohm
for their PMOS sources and 2.547 ohm for the output drains, and the buffer's swing was
90.6% of vdd at slow. Dividing the wiring resistors of one net by 1000 moved the swing by
0.3 to 0.6 points (s1, s2, og, vdd, vss) and all of them together by 2.8 points; 2 fF
more on s1, s2, og, n2 or p2 took about 1 point off it, and on out 1.6 points.

The drawing committed at 4fd7db6 goes on from here: the Metal2 strips off the sources, the source columns widened below the gate pads, the
bands' cuts in blocks 2 um apart, the outer source strips widened outward, and Metal2
over the output NMOS's one drain strip, which carries 0.5 mA at fast. Its wiring bench
reads 1.495, 1.480 and 1.299 ohm for the NMOS sources, 1.441, 1.466 and 1.128 ohm for
the PMOS sources and 1.602 ohm for the output drains, and the buffer's swing is 90.6% of
vdd at slow (signoff run of the buffer configuration on that commit). Before the outer strips were widened, Metal2 over the output PMOS's drain strips as well
gave 0.931 ohm for the drains and 90.07% for the swing.
