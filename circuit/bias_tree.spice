* bias_tree: every tail current from IREF

* The mixer tails keep their 5/0.5 units for I/Q matching, so their gate line holds about 8 pF.
* A 1 mA local diode gives it a 0.6 ns time constant, and native followers pre-charge it and
* the quad_buffer and divider bias pins from replica levels, so nothing waits on 100 uA charging
* a large gate. The followers have no loop around them and shut off near the final levels.
.subckt bias_tree IREF TAIL_I TAIL_Q TAIL_OP TAIL_ON IB_QBUF IB_DIV VDD VSS

* reference diode alone on the pin: 25 uA a unit, L 0.25 keeps the line small
XREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.25 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Mixer tails, 2.6 mA = 104 units each: 5 uA/um, Vov 0.12 V, gm/gds 120 (tables: nfet L=0.5).
* The degenerated LO pairs commutate more fully at this current, so the tank swing is 0.4 dB
* above what 3.5 mA gave, and the RF halves keep their headroom (bands and headroom benches).
XTI TAIL_I tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=104 mult=104 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTQ TAIL_Q tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=104 mult=104 ad=1.45 as=1.45 pd=10.6 ps=10.6

* output buffer tails, 2.9 mA each in saturation and about 2.5 mA at the 0.3 V they get at tt.
* 10 um fingers keep each source node near 40 fF, so the tank's common mode at twice the
* carrier stays off the pair's Vgs.
XTOP TAIL_OP out_gate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.25 nf=10 ad=8.7 as=10.44 pd=52.9 ps=62.6
XTON TAIL_ON out_gate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.25 nf=10 ad=8.7 as=10.44 pd=52.9 ps=62.6

* 400 uA into the pfet side, so its gate line settles within a nanosecond of IREF
XNS pdiode IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.25 m=16 mult=16 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pfet diode and the quad_buffer and divider outputs, 25 uA units of 5/0.25 (5 uA/um, Vsg
* near 0.9 V). 450 uA a pin brings each block's mirror line up by 5 ns at ss_hot, where 100 uA
* took 9 ns, and the blocks' diodes are four times wider. quad_buffer gets 550 uA, which lifts
* its tails 22 % for LO swing: band 1 at ss_hot gained 0.6 dB (396 to 426 mVpp at OUT).
XPD pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=16 mult=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPQ IB_QBUF pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=22 mult=22 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPV IB_DIV pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=18 mult=18 ad=1.45 as=1.45 pd=10.6 ps=10.6

* local diode of the tail line, 1 mA = 40 units. The pfet mirror is trimmed to 33:8 because
* its output sits 0.3 V further from VDD than its diode; at 40:8 the tails ran 20 % high.
XNL fast_diode IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.25 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPF fast_diode fast_diode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=8 mult=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
XPL tail_gate fast_diode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=33 mult=33 ad=1.45 as=1.45 pd=10.6 ps=10.6
XLD tail_gate tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=40 mult=40 ad=1.45 as=1.45 pd=10.6 ps=10.6

* output tail line, 175 uA diode at the tails' density
XPO out_gate pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=7 mult=7 ad=1.45 as=1.45 pd=10.6 ps=10.6
XOD out_gate out_gate VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail line pre-charge: a native diode at 0.6 uA/um over a replica at half the tails' density
* sets the kick level, so the follower is nearly off once the line has settled
XPK kick pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 mult=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XKR kick kick kick_replica VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRD kick_replica kick_replica VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XKF VDD kick tail_gate VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* quad_buffer and divider pre-charge: the replica runs at 5 uA/um, under their 12.5 uA/um
* diodes, because the followers' drain-induced lowering of Vt would otherwise keep them on
XPK2 kick_pin pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.6 ps=10.6
XKR2 kick_pin kick_pin pin_replica VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRD2 pin_replica pin_replica VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XKQ VDD kick_pin IB_QBUF VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKV VDD kick_pin IB_DIV VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends bias_tree
