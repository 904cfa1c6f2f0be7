Slow and hot, attempt 1
=======================

M1 at 310 um in 62 fingers, M2 at 62 fingers of 3.33 um, C_c 7 um square and band
switches of 80 um in 12 fingers, with the coil still at 0.9025 nH. Drawn and extracted in
a working copy of commit bf88a07 changed so, the startup bench on the cells extracted
with resistance, the buffer as drawn before, read 1.054 at ss, 1.08 V and 85 C, against
0.967 before, but at the coil's frequency, some 3% below the centre. The tuning bench on
the capacitance-only netlists covered 4.612 to 5.240 GHz at fast, and 4.428 to 5.102 GHz
at slow with the buffer's new bias (vbn from vbp, divided PMOS gates) in place, so the
top of slow over the bottom of fast was 1.1063 against the 1.1053 that 4.75 to 5.25 GHz
needs: the switches' off capacitance and the wider M1 had taken the range's last 1.2%.
With the coil re-centred, frequency scales the loop gain down by about the same 3%. This
sizing was dropped.
