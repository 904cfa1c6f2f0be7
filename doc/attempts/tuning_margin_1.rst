Tuning margin, attempt 1
========================

9 um band units and 40 varactor cells, on the schematic with the coil at 1.1 nH. The
tank covered 4.45 to 5.40 GHz at slow with an 8 MHz hole between two bands there
(tuning bench of commit 03ad6aa on a scratch copy). The hole fails the specification's
tuning_gap row, so this sizing was dropped.
