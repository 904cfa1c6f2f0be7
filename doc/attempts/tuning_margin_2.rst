Tuning margin, attempt 2
========================

8.75 um band units and 44 varactor cells, on the schematic with the coil at 1.1 nH. The
top of the range at slow was 5.316 GHz and the bottom at fast 4.664 GHz, a ratio of
1.140 across the corners against the 1.150 that 2% at both ends needs (tuning bench of
commit 03ad6aa on a scratch copy).
