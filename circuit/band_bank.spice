* band_bank: switched MIM units on TANK_P/TANK_N

* Sizes are set on the extracted mixer_core, with the load inductor and out_buffer on the tank,
* for |Z| peaks at 3432, 3960 and 4488 MHz at tt. MIM: (w+0.15)(l+0.15) * 2 fF/um2.
.subckt band_bank TANK_P TANK_N CAP_A CAP_B VSS

* fixed part, 83 fF twice, sets band 3: two antiparallel halves, so each side carries one
* bottom plate and its capacitance to the substrate
XCF1 TANK_P TANK_N sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 mult=1
XCF2 TANK_N TANK_P sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28 mult=1

* unit A, 217 fF a side
XCA1 TANK_P a_p sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mult=1
XCA2 TANK_N a_n sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mult=1
* on-resistance under 20 ohm keeps the unit's Q above 15
XSA a_p CAP_A a_n VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.70 pd=31.0 ps=38.8
* bottom plates to ground while on
XPA1 a_p CAP_A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 a_n CAP_A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit B, 322 fF a side
XCB1 TANK_P b_p sky130_fd_pr__cap_mim_m3_1 w=12.54 l=12.54 mult=1
XCB2 TANK_N b_n sky130_fd_pr__cap_mim_m3_1 w=12.54 l=12.54 mult=1
XSB b_p CAP_B b_n VSS sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=12 ad=10.4 as=12.2 pd=46.4 ps=54.2
XPB1 b_p CAP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 b_n CAP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bottom plates to their own tank node while the unit is off. Without these the plates float
* near -0.15 V on the switch's channel charge and the off switch loads the tank. Each pfet sits
* in an n-well on its tank node; about 0.6 ns of Ron times the unit's MIM at tt.
XHA1 a_p CAP_A TANK_P TANK_P sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHA2 a_n CAP_A TANK_N TANK_N sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHB1 b_p CAP_B TANK_P TANK_P sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHB2 b_n CAP_B TANK_N TANK_N sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends band_bank
