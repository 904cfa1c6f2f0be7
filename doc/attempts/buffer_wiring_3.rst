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
more on s1, s2, og, n2 or p2 took about 1 point off it, and on out 1.6 points. Taking the
Metal2 strips off the sources as well (the drawing committed at de82929, with the source
columns widened below the gate pads and the bands' cuts in blocks 2 um apart) gave
91.1% at slow and 1.660, 1.633 and 1.482 ohm for the NMOS sources and 1.476, 1.499 and
1.174 ohm for the PMOS sources.
