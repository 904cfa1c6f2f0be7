Slow and hot, attempt 2
=======================

M1 at 300 um in 60 fingers, M2 at 62 fingers, C_c 6.5 um square and band switches of 70
um in 12 fingers, which leave the tuning range some 0.3% at each end once the coil is
re-centred; the buffer with a third gain stage, its reference PMOS at 1.3 um; the bench's
iref sink at 10/1 um; the coil still at 0.9025 nH, 2% below the centre. In the same
working copy, the startup bench with resistance read 1.056 at ss, 1.08 V and 85 C and
1.124 at slow, and the buffer extracted with resistance gave 99.4% of vdd at ss and 85 C
for 0.2 V peak to peak on g. But the macro bench on the capacitance-only netlists drew
8.36 mA at typical (core 6.40 mA, buffer 1.86 mA), over the project's 8.2 mA. This sizing
was dropped for attempt 3.
