* ssb_mixer: two double-balanced Gilbert cells summed on TANK_P/TANK_N

.subckt ssb_mixer LO_IP LO_IN LO_QP LO_QN IF_IP IF_IN IF_QP IF_QN TANK_P TANK_N TAIL_I TAIL_Q VSS
XCELLI LO_IP LO_IN IF_IP IF_IN TANK_P TANK_N TAIL_I VSS gilbert_cell
XCELLQ LO_QP LO_QN IF_QP IF_QN TANK_P TANK_N TAIL_Q VSS gilbert_cell
.ends ssb_mixer

* One cell. Every RF device is split in two halves, each under its own LO switch and each
* with its own R_RF to the tail; R_LO joins the sources of each LO pair, so it degenerates the
* switches without any DC drop (Lee, Section III-A, Fig. 6).
.subckt gilbert_cell LO_P LO_N IF_P IF_N OUT_P OUT_N TAIL VSS

* RF halves, 0.875 mA each: 27 uA/um, gm/ID 10, Vov 0.13 V (tables: nfet L=0.15)
XRFA swa IF_P sra VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=20.6 ps=31.0
XRFB swb IF_P srb VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=20.6 ps=31.0
XRFC swc IF_N src VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=20.6 ps=31.0
XRFD swd IF_N srd VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=20.6 ps=31.0

* R_RF, about 52 ohm: 0.05 V DC drop, gm*R near 0.4
XRRA sra TAIL VSS sky130_fd_pr__res_high_po w=14 l=1
XRRB srb TAIL VSS sky130_fd_pr__res_high_po w=14 l=1
XRRC src TAIL VSS sky130_fd_pr__res_high_po w=14 l=1
XRRD srd TAIL VSS sky130_fd_pr__res_high_po w=14 l=1

* LO switches, 36 uA/um at balance. Low-Vt devices: at ss_hot the regular ones left the RF
* devices 0.18 V of Vds and the conversion gain fell; low-Vt gives back 0.09 V (operating point).
XLOA OUT_P LO_P swa VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XLOB OUT_N LO_N swb VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XLOC OUT_N LO_P swc VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XLOD OUT_P LO_N swd VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4

* R_LO, about 100 ohm between the switch sources of each pair
XRLAB swa swb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRLCD swc swd VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
.ends gilbert_cell
