* out_buffer: degenerated CML stage from TANK_P/TANK_N to OUT_P/OUT_N

* Kept linear on purpose: its own third harmonic at OUT counts as a spur, so the pair runs with a
* large degeneration resistor and a capacitor across it restores the gain at the carrier.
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

* input pair, low-Vt so the tail nodes keep about 0.2 V at ss_cold (regular-Vt left them at 0.14 V)
XMP OUT_N gate_p TAIL_P VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XMN OUT_P gate_n TAIL_N VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
* 250 ohm between the sources for the third harmonic, about 2.5 mA a side
XRDG TAIL_P TAIL_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.13

* loads, 220 ohm: 0.55 V drop at tt
XRLP VDD OUT_P VSS sky130_fd_pr__res_high_po w=5.73 l=2.61
XRLN VDD OUT_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.61

* 300 fF across the degeneration puts a zero near 2 GHz and makes up for the 100 fF output pole,
* so the gain at the carrier is near 0.9. It also gives the tank a slightly negative input
* resistance (about -40 kOhm a side), which the tank's own 0.3 to 0.5 kOhm swamps.
XCDP TAIL_P TAIL_N sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 mult=1
XCDN TAIL_N TAIL_P sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 mult=1
.ends out_buffer
