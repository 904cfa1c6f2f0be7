* gazelle5_buffer: g to out, two split-gate gain stages and a self-biased output inverter

.subckt gazelle5_buffer g out pd pdb vdd vss
* An inverter biased at its own trip point has V_GS,n + V_SG,p = vdd, which leaves
* both devices near threshold at ss, 1.08 V and -20 C and gives no gain at 5 GHz.
* We therefore couple the NMOS and PMOS gates separately. Each NMOS gate sits on
* vbn (about 0.7 V at slow) and each PMOS gate is fed back from its own drain, so
* the stage carries a mirrored current at every corner. The output DC of these
* stages is not at a trip point, so the output inverter is AC-coupled again.
* Every NMOS is folded so that its drain is the shared middle strip, and every PMOS has
* its drains on interior strips only, because at slow the drain junctions on s1, s2 and
* out cost more swing than the current did.

* vbn mirror reference, about 45 uA at typical. 18 um of rppd rather than 24 lifted every
* stage's current by a sixth, which the swing at slow needed once the stages were drawn for
* their wiring resistance (design notes, buffer swing after the wiring redraw).
XPR rtop pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XRR rtop vbn vss rppd w=0.5u l=18u
XNR vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u
XNRP vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* first gain stage, 0.41 mA at typical
* Its 20 um of gate loads the tank. The PMOS is only 1.5 times the NMOS in this stage
* and the next, because per fF of gate the NMOS gives about twice the transconductance.
XCN1 g n1 cap_cmim w=8u l=8u
XRN1 vbn n1 vss rppd w=0.5u l=30u
XCP1 g p1 cap_cmim w=8u l=8u
XRP1 s1 p1 vss rppd w=0.5u l=30u
XN1 s1 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* eight PMOS fingers, so that a Metal1 strip between two carries 0.15 mA at fast
XP1 s1 p1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
XPS1 s1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second gain stage, the same as the first: 7 and 10.5 um left out 2.7 points of swing at
* slow
XCN2 s1 n2 cap_cmim w=8u l=8u
XRN2 vbn n2 vss rppd w=0.5u l=30u
XCP2 s1 p2 cap_cmim w=8u l=8u
XRP2 s2 p2 vss rppd w=0.5u l=30u
XN2 s2 n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XP2 s2 p2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
XPS2 s2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverter, self-biased through R_fb so that the mean of out sits at its trip point
* R_fb is cut by a transmission gate in power-down, while og is parked at vdd and out is low.
* 10/20 um drives the 20 fF load with the next inverter. og gets a 480 fF coupling cap,
* so that it keeps about 90% of the swing on s2.
XCO s2 og cap_cmim w=18u l=18u
XPO out og vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XNO out og vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XRF og fb vss rppd w=0.5u l=20u
* The second stage clips at its low end, which left out high about 54% of the period at
* typical and slow. A pull-up from og, about 6.5 times R_fb, lifts og's bias to even it out.
* rhigh keeps its capacitance on og a fifth of what the same rppd would add.
XRU og vdd vss rhigh w=0.5u l=25u
XTN fb pdb out vss sg13_lv_nmos w=0.5u l=0.13u
XTP fb pd out vdd sg13_lv_pmos w=0.5u l=0.13u
XPOG og pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends gazelle5_buffer
