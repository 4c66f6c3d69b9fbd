* out_buffer: degenerated CML stage from TANK_P/TANK_N to OUT_P/OUT_N

* Kept linear on purpose: a limiting pair would put its third harmonic near -10 dBc on the
* output, and that counts as a spur.
.subckt out_buffer TANK_P TANK_N OUT_P OUT_N TAIL_P TAIL_N VDD VSS

* Input coupling as a compensated divider. The MIM against about 35 fF of gate and the
* resistors from the tank to the gate and on to VSS share one ratio (0.69), so the gate sits at
* its bias as soon as the supply ramp ends and never has to discharge through a large resistor.
* Seen from the tank the network is about 65 kOhm and 24 fF a side.
XCCP TANK_P gate_p sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 mult=1
XCCN TANK_N gate_n sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 mult=1
XRTP TANK_P gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XRTN TANK_N gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XRBP gate_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRBN gate_n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48

* input pair, 1.75 mA each: 73 uA/um, gm/ID 5.7, fT 51 GHz (tables: nfet L=0.15)
XMP OUT_N gate_p TAIL_P VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XMN OUT_P gate_n TAIL_N VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
* 100 ohm between the sources sets a gain near 0.85 and carries no DC
XRDG TAIL_P TAIL_N VSS sky130_fd_pr__res_high_po w=5.73 l=0.55

* loads, 250 ohm: 0.44 V drop, pole near 5 GHz with 100 fF outside
XRLP VDD OUT_P VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRLN VDD OUT_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
.ends out_buffer
