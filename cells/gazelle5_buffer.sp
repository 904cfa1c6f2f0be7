* gazelle5_buffer: g to out, two split-gate gain stages and a self-biased output inverter

.subckt gazelle5_buffer g out pd pdb vdd vss
* An inverter biased at its own trip point has V_GS,n + V_SG,p = vdd, which leaves
* both devices near threshold at ss, 1.08 V and -20 C and gives no gain at 5 GHz.
* We therefore couple the NMOS and PMOS gates separately. Each NMOS gate sits on
* vbn (about 0.67 V at slow) and each PMOS gate is fed back from its own drain, so
* the stage carries a mirrored current at every corner. The output DC of these
* stages is not at a trip point, so the output inverter is AC-coupled again.

* vbn mirror reference, about 38 uA at typical
* At 27 uA (40 um of rppd) the woken macro's out swung only 88% of vdd at slow.
XPR rtop pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XRR rtop vbn vss rppd w=0.5u l=18u
XNR vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u
XNRP vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* first gain stage, 6x the reference
* Its gates load the tank. 8/16 um moved the slow-corner top of the tuning range from
* 5.40 to 5.27 GHz, so it is held at 6/12 um with 96 fF caps (gate share about 0.85).
XCN1 g n1 cap_cmim w=8u l=8u
XRN1 vbn n1 vss rppd w=0.5u l=60u
XCP1 g p1 cap_cmim w=8u l=8u
XRP1 s1 p1 vss rppd w=0.5u l=60u
XN1 s1 n1 vss vss sg13_lv_nmos w=6u l=0.13u
XP1 s1 p1 vdd vdd sg13_lv_pmos w=12u l=0.13u
XPS1 s1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second gain stage, 6x the reference
XCN2 s1 n2 cap_cmim w=8u l=8u
XRN2 vbn n2 vss rppd w=0.5u l=60u
XCP2 s1 p2 cap_cmim w=8u l=8u
XRP2 s2 p2 vss rppd w=0.5u l=60u
XN2 s2 n2 vss vss sg13_lv_nmos w=6u l=0.13u
XP2 s2 p2 vdd vdd sg13_lv_pmos w=12u l=0.13u
XPS2 s2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverter, self-biased through R_fb so that the mean of out sits at its trip point
* R_fb is cut by a transmission gate in power-down, while og is parked at vdd and out is low.
* 7/14 um drives the 30 fF load. A larger output stage loads s2 and lowered the slow
* swing (10/20 um gave 82% of vdd), so og gets a larger coupling cap (340 fF) instead.
XCO s2 og cap_cmim w=15u l=15u
XPO out og vdd vdd sg13_lv_pmos w=14u l=0.13u
XNO out og vss vss sg13_lv_nmos w=7u l=0.13u
XRF og fb vss rppd w=0.5u l=40u
XTN fb pdb out vss sg13_lv_nmos w=0.5u l=0.13u
XTP fb pd out vdd sg13_lv_pmos w=0.5u l=0.13u
XPOG og pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends gazelle5_buffer
