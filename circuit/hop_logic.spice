* hop_logic: BAND decode, registered on HOP, one drive stage per switch line

* Decoding ahead of the flops leaves clock-to-Q and one inverter between HOP and the switch
* gates. Each flop holds the complement of its line and drives the inverter from Q, which is
* faster than Q_N (0.59 against 0.76 ns to CAP_B at ss_hot, cell netlists without junctions or
* wiring). Reset lands on band 2 (DIV_DC, CAP_A), so the flops of lines that reset low are set
* flops, which need HOP high for longer at the slow corners (2 ns in the hop bench).
.subckt hop_logic BAND1 BAND0 HOP RST_N DIV_CW DIV_CCW DIV_DC CAP_A CAP_B VDD VSS

* decode, complemented
XDCW BAND1 BAND0 VSS VSS VDD VDD next_cw_n sky130_fd_sc_hd__nand2_1
XDCCW BAND1 BAND0 VSS VSS VDD VDD next_ccw_n sky130_fd_sc_hd__nand2b_1
XDCA BAND1 BAND0 VSS VSS VDD VDD next_cap_a_n sky130_fd_sc_hd__and2_1

* registers; DIV_DC's complement is BAND0 itself
XFCW HOP next_cw_n RST_N VSS VSS VDD VDD q_cw_n sky130_fd_sc_hd__dfstp_1
XFCCW HOP next_ccw_n RST_N VSS VSS VDD VDD q_ccw_n sky130_fd_sc_hd__dfstp_1
XFDC HOP BAND0 RST_N VSS VSS VDD VDD q_dc_n sky130_fd_sc_hd__dfrtp_1
XFCA HOP next_cap_a_n RST_N VSS VSS VDD VDD q_cap_a_n sky130_fd_sc_hd__dfrtp_1
XFCB HOP next_ccw_n RST_N VSS VSS VDD VDD q_cap_b_n sky130_fd_sc_hd__dfstp_1

* Drivers. DIV_DC now also drives the DC pairs' gates (about 200 fF with the other lines'
* switches), and with inv_2 the hops into band 2 took 4.3 ns at ss_hot against 2.1 ns with inv_8.
XBCW q_cw_n VSS VSS VDD VDD DIV_CW sky130_fd_sc_hd__inv_8
XBCCW q_ccw_n VSS VSS VDD VDD DIV_CCW sky130_fd_sc_hd__inv_8
XBDC q_dc_n VSS VSS VDD VDD DIV_DC sky130_fd_sc_hd__inv_8
XBCA q_cap_a_n VSS VSS VDD VDD CAP_A sky130_fd_sc_hd__inv_8
XBCB q_cap_b_n VSS VSS VDD VDD CAP_B sky130_fd_sc_hd__inv_8
.ends hop_logic
