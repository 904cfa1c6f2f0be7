RC low-pass written by wrdata, for the reader tests
V1 in 0 dc 0 ac 1 sin(0 1 2e9)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 4 1e7 1e10
wrdata rc_ac.dat v(out) i(v1)
tran 20p 1n
wrdata rc_tran.dat v(out) v(in)
.endc
.end
