* bias_tree: every tail current from IREF

* IREF (100 uA) sinks into a stack of two diodes of four 5/0.5 units, so one unit carries
* 25 uA and every output is a whole number of units. Large tails run at Vds near 0.25 V, so
* they stay plain mirrors.
.subckt bias_tree IREF TAIL_I TAIL_Q TAIL_OP TAIL_ON IB_QBUF IB_DIV VDD VSS

* reference stack: mirror diode under a cascode diode, so the cascode bias comes from IREF
XREF nref nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XRC IREF IREF nref VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

* mixer tails, 3.5 mA = 140 units each: 5 uA/um, Vov 0.12 V, gm/gds 120 (tables: nfet L=0.5)
XTI TAIL_I nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=140 mult=140 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTQ TAIL_Q nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=140 mult=140 ad=1.45 as=1.45 pd=10.6 ps=10.6

* output buffer tails, 1.75 mA = 70 units each
XTOP TAIL_OP nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=70 mult=70 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTON TAIL_ON nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=70 mult=70 ad=1.45 as=1.45 pd=10.6 ps=10.6

* 100 uA into the pfet side, cascoded
XNS ns_d nref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNC pdiode IREF ns_d VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

* pfet diode and the 100 uA outputs: 2.5 uA/um, Vov 0.17 V (tables: pfet L=0.5). 100 uA
* charges the blocks' mirror gates within a few ns of the supply ramp.
XPD pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPQ IB_QBUF pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPV IB_DIV pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends bias_tree
