* band_bank: switched MIM units on TANK_P/TANK_N

* Units follow C ~ 1/f^2 from C3, the tank's total at 4488 MHz (about 630 fF a side):
* unit A adds 0.284*C3 for 3960 MHz, A and B together 0.71*C3 for 3432 MHz.
.subckt band_bank TANK_P TANK_N CAP_A CAP_B VSS

* fixed part, differential, sets band 3
XCF1 TANK_P TANK_N sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 mult=1

* unit A, 180 fF a side
XCA1 TANK_P a_p sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 mult=1
XCA2 TANK_N a_n sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 mult=1
* on-resistance under 20 ohm keeps the unit's Q above 15
XSA a_p CAP_A a_n VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.70 pd=31.0 ps=38.8
* bottom plates to ground while on
XPA1 a_p CAP_A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 a_n CAP_A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit B, 270 fF a side
XCB1 TANK_P b_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 mult=1
XCB2 TANK_N b_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 mult=1
XSB b_p CAP_B b_n VSS sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=12 ad=10.4 as=12.2 pd=46.4 ps=54.2
XPB1 b_p CAP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 b_n CAP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends band_bank
