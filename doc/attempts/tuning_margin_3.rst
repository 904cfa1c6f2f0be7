Tuning margin, attempt 3
========================

9.3 um band units and 56 varactor cells, drawn and extracted, with the coil re-centred to
0.92 nH. Extraction added about 105 fF of wiring on g, most of it the varicap PCells' own
gate metal. The range is 4.707 GHz at the bottom of fast and 5.293 GHz at the top of
slow, a ratio of 1.124 (sign-off run at commit 6682632). That is about 0.9% inside the
specification at each end, against the project's 2%. A wider ratio needs more variable
capacitance on g for the same fixed capacitance, and the fixed part is now set by the
transistors, the drawn wiring and the buffer's input.
