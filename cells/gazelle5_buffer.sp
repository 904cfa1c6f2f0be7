* gazelle5_buffer: g to out, two split-gate gain stages and a self-biased output inverter

.subckt gazelle5_buffer g out pd pdb vbp vdd vss
* An inverter biased at its own trip point has V_GS,n + V_SG,p = vdd, which leaves
* both devices near threshold at ss, 1.08 V and -20 C and gives no gain at 5 GHz.
* We therefore couple the NMOS and PMOS gates separately. Each NMOS gate sits on
* vbn (about 0.7 V at slow) and each PMOS gate is fed back from its own drain, so
* the stage carries a mirrored current at every corner. The output DC of these
* stages is not at a trip point, so the output inverter is AC-coupled again.
* Every NMOS is folded so that its drain is the shared middle strip, and every PMOS has
* its drains on interior strips only, because at slow the drain junctions on s1, s2 and
* out cost more swing than the current did.

* vbn reference, about 35 uA, mirrored from the core's bias line. A resistor from vdd gave
* 45 uA at typical but 28 uA at ss, 1.08 V, -20 C, where the swing needs the current most.
* vbp sits at vdd in power-down, which turns XPR off.
XPR vbn vbp vdd vdd sg13_lv_pmos w=1.1u l=0.13u
XNR vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u
XNRP vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* first gain stage, about 0.3 mA at typical
* Its 20 um of gate loads the tank. The PMOS is only 1.5 times the NMOS in this stage
* and the next, because per fF of gate the NMOS gives about twice the transconductance.
XCN1 g n1 cap_cmim w=8u l=8u
XRN1 vbn n1 vss rppd w=0.5u l=30u
XCP1 g p1 cap_cmim w=8u l=8u
XRP1 s1 p1 vss rppd w=0.5u l=30u
* p1 divided down to vss through XRD1, so that s1 rests at about vdd/2 rather than one V_SG
* below vdd, where the NMOS clipped its swing at ss (0.15 to 0.59 V at 85 C for 0.25 V on g).
* The footer XDF1 cuts the divider in power-down, when s1 and p1 are parked at vdd.
XRD1 p1 dv1 vss rppd w=0.5u l=60u
XDF1 dv1 pdb vss vss sg13_lv_nmos w=1u l=0.13u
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
XRD2 p2 dv2 vss rppd w=0.5u l=60u
XDF2 dv2 pdb vss vss sg13_lv_nmos w=1u l=0.13u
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
* A pull-up from og, about 12 times R_fb, lifts og's bias a little to even out the duty.
* Without it out was high 51 to 53% of the period. rhigh keeps its capacitance on og a
* fifth of what the same rppd would add.
XRU og vdd vss rhigh w=0.5u l=48u
XTN fb pdb out vss sg13_lv_nmos w=0.5u l=0.13u
XTP fb pd out vdd sg13_lv_pmos w=0.5u l=0.13u
XPOG og pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends gazelle5_buffer
