Slow and hot, attempt 3
=======================

Attempt 2 with M2 at 60 fingers and the buffer's reference PMOS at 1.1 um, which brought
the macro at typical to 8.10 mA (core 6.17 mA, buffer 1.83 mA; macro bench on the
capacitance-only netlists), and the coil at 0.8642 nH: the sizing of commit 637cb13. The
startup bench with resistance read 1.109 at slow and 1.040 at ss, 1.08 V and 85 C. On a
working copy that differed only in the og pull-up (50 instead of 48 um of rhigh), the
woken macro on the cells extracted with resistance settled in 79.8 ns at ss, 1.08 V and
-20 C with out at 104.1% of vdd and took 102.4 ns at 50 C, with out at 79.1% of vdd
there and 98.7% in the settled copy, and at 85 C out began to toggle only some 110 ns
after release, so the 128 ns record held no wake-up. The CI run at commit 62fc493 then
read -102.95 dBc/Hz at slow, missing the project's phase-noise
margin of -103, because the third gain stage's 0.45 mA at typical had held M2 at 60
fingers and the amplitude at slow with it. This sizing was dropped for two gain stages
and M2 at 64 fingers.

In the resistance emulation that screened these sizings (the schematic core with the
wiring bench's path resistances in series, the band and buffer schematics, the coil
re-centred for each), every way found to raise the loop gain at ss and 85 C cost the
tuning range, the one-port placement at fast or the current at typical, each already at
its limit: C_d squares of 36.5 um raised it by some 5% and took the placement at fast to
1.031. On drawn copies, M2 at 66 fingers instead of 64 raised it by 1.3% (startup bench
with resistance) for 0.24 mA more at typical (macro bench), over the project's 8.2 mA.
