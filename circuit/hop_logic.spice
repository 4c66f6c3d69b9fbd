* hop_logic: BAND decode, registered on HOP, one drive stage per switch line

* Decoding ahead of the flops leaves clock-to-Q and one inverter between HOP and the switch
* gates. Reset lands on band 2 (DIV_DC, CAP_A).
.subckt hop_logic BAND1 BAND0 HOP RST_N DIV_CW DIV_CCW DIV_DC CAP_A CAP_B VDD VSS

* decode
XDCW BAND1 BAND0 VSS VSS VDD VDD next_cw sky130_fd_sc_hd__and2_1
XDCCW BAND1 BAND0 VSS VSS VDD VDD next_ccw sky130_fd_sc_hd__and2b_1
XDDC BAND0 VSS VSS VDD VDD next_dc sky130_fd_sc_hd__inv_1
XDCA BAND1 BAND0 VSS VSS VDD VDD next_cap_a sky130_fd_sc_hd__nand2_1

* registers, reset to band 2
XFCW HOP next_cw RST_N VSS VSS VDD VDD q_cw qn_cw sky130_fd_sc_hd__dfrbp_1
XFCCW HOP next_ccw RST_N VSS VSS VDD VDD q_ccw qn_ccw sky130_fd_sc_hd__dfrbp_1
XFDC HOP next_dc RST_N VSS VSS VDD VDD q_dc qn_dc sky130_fd_sc_hd__dfsbp_1
XFCA HOP next_cap_a RST_N VSS VSS VDD VDD q_cap_a qn_cap_a sky130_fd_sc_hd__dfsbp_1
XFCB HOP next_ccw RST_N VSS VSS VDD VDD q_cap_b qn_cap_b sky130_fd_sc_hd__dfrbp_1

* drivers from Q_N: divider steering gates are small, band switches are 48 and 72 um
XBCW qn_cw VSS VSS VDD VDD DIV_CW sky130_fd_sc_hd__inv_2
XBCCW qn_ccw VSS VSS VDD VDD DIV_CCW sky130_fd_sc_hd__inv_2
XBDC qn_dc VSS VSS VDD VDD DIV_DC sky130_fd_sc_hd__inv_2
XBCA qn_cap_a VSS VSS VDD VDD CAP_A sky130_fd_sc_hd__inv_4
XBCB qn_cap_b VSS VSS VDD VDD CAP_B sky130_fd_sc_hd__inv_4
.ends hop_logic
