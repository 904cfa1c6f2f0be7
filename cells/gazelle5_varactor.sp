* gazelle5_varactor: fine tuning on g, well fed from vtune

.subckt gazelle5_varactor g vtune vss
* 56 narrow single-finger cells, about 0.2 pF of swing for vtune 0.2 to 1.0 V, so
* each band still overlaps the next with the larger band units.
* Narrow and Nx = 1 because the model's well resistance has a large fixed part and
* grows with Nx, so Q at 5 GHz is about 45 here against 20 for 9.74 um cells.
XV1 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV2 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV3 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV4 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV5 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV6 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV7 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV8 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV9 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV10 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV11 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV12 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV13 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV14 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV15 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV16 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV17 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV18 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV19 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV20 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV21 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV22 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV23 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV24 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV25 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV26 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV27 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV28 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV29 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV30 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV31 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV32 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV33 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV34 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV35 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV36 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV37 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV38 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV39 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV40 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV41 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV42 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV43 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV44 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV45 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV46 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV47 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV48 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV49 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV50 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV51 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV52 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV53 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV54 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV55 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1
XV56 g well g vss sg13_hv_svaricap w=3.74u l=0.3u Nx=1

* R_w at most 1 kohm, so the well follows the loop filter well above its bandwidth
XRW vtune well vss rppd w=2u l=7.3u
* C_w about ten times the varactor's largest capacitance, the well's RF ground
XCW1 well vss cap_cmim w=36u l=36u
XCW2 well vss cap_cmim w=36u l=36u
.ends gazelle5_varactor
