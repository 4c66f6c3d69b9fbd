* ssb_mixer: two double-balanced Gilbert cells summed on TANK_P/TANK_N

.subckt ssb_mixer LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q VSS
XCELLI LO_IP LO_IN IF_IP IF_IN TANK_P TANK_N TAIL_I VSS gilbert_cell
XCELLQ LO_QP LO_QN IF_QP IF_QN TANK_P TANK_N TAIL_Q VSS gilbert_cell
.ends ssb_mixer

* One cell. Every RF device is split in two halves, each under its own LO switch and each
* with its own R_RF to the tail; R_LO joins the sources of each LO pair, so it degenerates the
* switches without any DC drop (Lee, Section III-A, Fig. 6).
.subckt gilbert_cell LO_P LO_N IF_P IF_N OUT_P OUT_N TAIL VSS

* RF halves, 0.875 mA each: 18 uA/um. At the IF peak one half carries about 1.6 mA, and at
* W=32 its Vdsat rose to 0.23 V at ss_hot and pushed it into triode (headroom bench).
XRFA swa IF_P sra VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=30.9 ps=41.2
XRFB swb IF_P srb VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=30.9 ps=41.2
XRFC swc IF_N src VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=30.9 ps=41.2
XRFD swd IF_N srd VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=30.9 ps=41.2

* R_RF, about 36 ohm: 0.03 V DC drop, so the tail keeps its compliance with the IF common mode
* lowered for the RF halves' headroom
XRRA sra TAIL VSS sky130_fd_pr__res_high_po w=20 l=1
XRRB srb TAIL VSS sky130_fd_pr__res_high_po w=20 l=1
XRRC src TAIL VSS sky130_fd_pr__res_high_po w=20 l=1
XRRD srd TAIL VSS sky130_fd_pr__res_high_po w=20 l=1

* LO switches, 24 uA/um at balance, low-Vt: their source sets the RF halves' drain. W=48 gave
* 20 mV more headroom but cost 1 dB of LO swing from quad_buffer.
XLOA OUT_P LO_P swa VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=23.2 ps=30.9
XLOB OUT_N LO_N swb VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=23.2 ps=30.9
XLOC OUT_N LO_P swc VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=23.2 ps=30.9
XLOD OUT_P LO_N swd VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=23.2 ps=30.9

* R_LO, about 100 ohm between the switch sources of each pair
XRLAB swa swb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRLCD swc swd VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
.ends gilbert_cell
