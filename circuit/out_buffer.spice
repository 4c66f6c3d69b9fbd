* out_buffer: degenerated CML stage from TANK_P/TANK_N to OUT_P/OUT_N

* Kept linear on purpose: a limiting pair would put its third harmonic near -10 dBc on the
* output, and that counts as a spur.
.subckt out_buffer TANK_P TANK_N OUT_P OUT_N TAIL_P TAIL_N VDD VSS

* input coupling, 200 fF against about 35 fF of gate
XCCP TANK_P gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
XCCN TANK_N gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* gate bias, 20 kOhm puts the coupling corner near 40 MHz
XRBP gate_p bias VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRBN gate_n bias VSS sky130_fd_pr__res_high_po w=0.35 l=20
* bias divider, 1.25 V at about 51 uA
XRDT VDD bias VSS sky130_fd_pr__res_high_po w=0.35 l=10.3
XRDB bias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

* input pair, 1.75 mA each: 73 uA/um, gm/ID 5.7, fT 51 GHz (tables: nfet L=0.15)
XMP OUT_N gate_p TAIL_P VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
XMN OUT_P gate_n TAIL_N VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=15.6 ps=23.4
* 100 ohm between the sources sets a gain near 0.85 and carries no DC
XRDG TAIL_P TAIL_N VSS sky130_fd_pr__res_high_po w=5.73 l=0.55

* loads, 250 ohm: 0.44 V drop, pole near 5 GHz with 100 fF outside
XRLP VDD OUT_P VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRLN VDD OUT_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
.ends out_buffer
