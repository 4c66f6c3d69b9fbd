* Tri-mode CML divide-by-2 with IF shaping
.subckt divider CK_P CK_N DIV_CW DIV_CCW DIV_DC IF_IP IF_IN IF_QP IF_QN IB_DIV VDD VSS
* Start-up: .nodeset or .ic master_p (x<inst>.master_p) a few 100 mV above master_n to leave the metastable point

* tail mirrors, L 0.5 for matching
* The line holds about 1.5 pF of gate. At 100 uA it took 9 ns to come up at ss_hot, and every
* tail followed; the pin now carries 450 uA into a diode four times wider.
XMB IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 450 uA diode, Vov about 0.2 V (hand calc, KP 270 uA/V2)
XMTC clock_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 300 uA, 3 units
XMTM master_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ 250 uA
XMTS slave_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ 250 uA
XMTSI shape_i_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 600 uA, 6 units
XMTSQ shape_q_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 600 uA, 6 units
XMTXI select_i_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 500 uA, 5 units
XMTXQ select_q_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 500 uA, 5 units

* clock input stage
XMC1 clock_n CK_P clock_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 7.2 um2, offset sigma 1.8 mV = 0.1% duty (Pelgrom)
XMC2 clock_p CK_N clock_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matched to MC1
XRCCM VDD clock_top VSS sky130_fd_pr__res_high_po w=4 l=12.3  $ clock CM about 1.2 V at tt; with 1.8 kohm it fell to 0.62 V at ss_hot and starved the latch tails
XRC1 clock_top clock_p VSS sky130_fd_pr__res_high_po w=2 l=8.61  $ 0.48 V swing at 300 uA
XRC2 clock_top clock_n VSS sky130_fd_pr__res_high_po w=2 l=8.61  $ matched to RC1
Cwire_clock_p clock_p VSS 10f  $ wire estimate
Cwire_clock_n clock_n VSS 10f  $ wire estimate

* master latch, transparent while clock_p is high
XMMS1 master_sample clock_p master_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switches 250 uA fully with 0.48 V
XMMS2 master_hold clock_n master_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMD1 master_n slave_n master_sample VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID about 10 at 125 uA
XMMD2 master_p slave_p master_sample VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMX1 master_n master_p master_hold VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ loop gain gm*R about 2.5
XMMX2 master_p master_n master_hold VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM1 VDD master_p VSS sky130_fd_pr__res_high_po w=2 l=11.07  $ 0.5 V swing at 250 uA
XRM2 VDD master_n VSS sky130_fd_pr__res_high_po w=2 l=11.07
Cwire_master_p master_p VSS 5f  $ wire estimate
Cwire_master_n master_n VSS 5f  $ wire estimate

* slave latch, transparent while clock_n is high
XMSS1 slave_sample clock_n slave_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switches 250 uA fully with 0.48 V
XMSS2 slave_hold clock_p slave_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSD1 slave_n master_p slave_sample VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID about 10 at 125 uA
XMSD2 slave_p master_n slave_sample VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSX1 slave_n slave_p slave_hold VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ loop gain gm*R about 2.5
XMSX2 slave_p slave_n slave_hold VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRS1 VDD slave_p VSS sky130_fd_pr__res_high_po w=2 l=11.07  $ 0.5 V swing at 250 uA
XRS2 VDD slave_n VSS sky130_fd_pr__res_high_po w=2 l=11.07
Cwire_slave_p slave_p VSS 5f  $ wire estimate
Cwire_slave_n slave_n VSS 5f  $ wire estimate

* I shaping: limiter and two RC poles, read by the filter stage below
XMHI1 shape_i1_n master_p shape_i_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ switches 600 uA fully with the 0.5 V latch swing
XMHI2 shape_i1_p master_n shape_i_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 3.6 um2, a 2.5 mV offset moves each edge about 0.4 ps (hand calc)
XRHI1P VDD shape_i1_p VSS sky130_fd_pr__res_high_po w=8 l=28.25  $ 1.2 kohm, 0.72 V square at 600 uA, CM 1.44 V for the filter stage
XCHI1P shape_i1_p VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 103 fF, first pole near 600 MHz with the ladder behind it
XRHI2P shape_i1_p shape_i2_p VSS sky130_fd_pr__res_high_po w=2 l=4.9  $ 1 kohm
XCHI2P shape_i2_p VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6  $ 190 fF, second pole near 800 MHz
XRHI3P shape_i2_p shape_i3_p VSS sky130_fd_pr__res_high_po w=2 l=1.84  $ 0.5 kohm gate stopper, sees only the filter stage's gate
XRHI1N VDD shape_i1_n VSS sky130_fd_pr__res_high_po w=8 l=28.25
XCHI1N shape_i1_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRHI2N shape_i1_n shape_i2_n VSS sky130_fd_pr__res_high_po w=2 l=4.9
XCHI2N shape_i2_n VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XRHI3N shape_i2_n shape_i3_n VSS sky130_fd_pr__res_high_po w=2 l=1.84

* Q shaping
XMHQ1 shape_q1_n slave_p shape_q_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ switches 600 uA fully with the 0.5 V latch swing
XMHQ2 shape_q1_p slave_n shape_q_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 3.6 um2, a 2.5 mV offset moves each edge about 0.4 ps (hand calc)
XRHQ1P VDD shape_q1_p VSS sky130_fd_pr__res_high_po w=8 l=28.25  $ 1.2 kohm, 0.72 V square at 600 uA, CM 1.44 V for the filter stage
XCHQ1P shape_q1_p VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 103 fF, first pole near 600 MHz with the ladder behind it
XRHQ2P shape_q1_p shape_q2_p VSS sky130_fd_pr__res_high_po w=2 l=4.9  $ 1 kohm
XCHQ2P shape_q2_p VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6  $ 190 fF, second pole near 800 MHz
XRHQ3P shape_q2_p shape_q3_p VSS sky130_fd_pr__res_high_po w=2 l=1.84  $ 0.5 kohm gate stopper, sees only the filter stage's gate
XRHQ1N VDD shape_q1_n VSS sky130_fd_pr__res_high_po w=8 l=28.25
XCHQ1N shape_q1_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRHQ2N shape_q1_n shape_q2_n VSS sky130_fd_pr__res_high_po w=2 l=4.9
XCHQ2N shape_q2_n VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XRHQ3N shape_q2_n shape_q3_n VSS sky130_fd_pr__res_high_po w=2 l=1.84

* I selector: +I in both sequences
XMWICW select_i_cw DIV_CW select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 100 ohm on
XMPICW select_i_cw DIV_CW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the idle pair's sources at VDD
XMICW1 IF_IN select_i_in_p select_i_cw1 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 24 um2, offset sigma 1 mV (Pelgrom, 3.36 mV um); L 1.5 slowed the mode switch
XMICW2 IF_IP select_i_in_n select_i_cw2 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRICW1 select_i_cw1 select_i_cw VSS sky130_fd_pr__res_high_po w=10 l=11.0  $ 400 ohm, gain about 2 into 2 kohm, linear to about 0.4 V at the gates
XRICW2 select_i_cw2 select_i_cw VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWICCW select_i_ccw DIV_CCW select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPICCW select_i_ccw DIV_CCW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICCW1 IF_IN select_i_in_p select_i_ccw1 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMICCW2 IF_IP select_i_in_n select_i_ccw2 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRICCW1 select_i_ccw1 select_i_ccw VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRICCW2 select_i_ccw2 select_i_ccw VSS sky130_fd_pr__res_high_po w=10 l=11.0
* Spare pairs stay off. Their gate-drain coupling cancels that of the idle pairs, so I and Q see the same feedthrough in every mode and none in DC mode.
XMWISPARE1 select_i_spare1 VSS select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPISPARE1 select_i_spare1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMISPARE11 IF_IN select_i_in_n select_i_spare11 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMISPARE12 IF_IP select_i_in_p select_i_spare12 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRISPARE11 select_i_spare11 select_i_spare1 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRISPARE12 select_i_spare12 select_i_spare1 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWISPARE2 select_i_spare2 VSS select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPISPARE2 select_i_spare2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMISPARE21 IF_IN select_i_in_n select_i_spare21 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMISPARE22 IF_IP select_i_in_p select_i_spare22 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRISPARE21 select_i_spare21 select_i_spare2 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRISPARE22 select_i_spare22 select_i_spare2 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWIDC select_i_dc DIV_DC select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPIDC select_i_dc DIV_DC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the DC pair off, since a floating source leaks a slow offset through the D pair
* The DC pairs' gates follow DIV_DC. Tied to VDD they conducted from the parked source into the
* IF pins in the 5:3 ratio and left 2 to 5 mV of offset in the running modes.
XMIDC1 IF_IN DIV_DC select_i_dc VSS sky130_fd_pr__nfet_01v8 W=14.53 L=0.5 ad=4.21 as=4.21 pd=29.64 ps=29.64  $ split 14.53:9.47 puts band 2 0.8 dB above band 1 at tt and 0.8 dB below at ss_hot
XMIDC2 IF_IP DIV_DC select_i_dc VSS sky130_fd_pr__nfet_01v8 W=9.47 L=0.5 ad=2.75 as=2.75 pd=19.52 ps=19.52
XRIUP if_top IF_IP VSS sky130_fd_pr__res_high_po w=10 l=60.2  $ 2 kohm, w 10 for a 0.1% match
XRIUN if_top IF_IN VSS sky130_fd_pr__res_high_po w=10 l=60.2

* Q selector: -Q clockwise (Q leads I), +Q counter-clockwise
XMWQCW select_q_cw DIV_CW select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 100 ohm on
XMPQCW select_q_cw DIV_CW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the idle pair's sources at VDD
XMQCW1 IF_QN select_q_in_n select_q_cw1 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 24 um2, offset sigma 1 mV (Pelgrom, 3.36 mV um)
XMQCW2 IF_QP select_q_in_p select_q_cw2 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRQCW1 select_q_cw1 select_q_cw VSS sky130_fd_pr__res_high_po w=10 l=11.0  $ 400 ohm, gain about 2 into 2 kohm, linear to about 0.4 V at the gates
XRQCW2 select_q_cw2 select_q_cw VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWQCCW select_q_ccw DIV_CCW select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQCCW select_q_ccw DIV_CCW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCCW1 IF_QN select_q_in_p select_q_ccw1 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQCCW2 IF_QP select_q_in_n select_q_ccw2 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRQCCW1 select_q_ccw1 select_q_ccw VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRQCCW2 select_q_ccw2 select_q_ccw VSS sky130_fd_pr__res_high_po w=10 l=11.0
* spare pairs
XMWQSPARE1 select_q_spare1 VSS select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQSPARE1 select_q_spare1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQSPARE11 IF_QN select_q_in_n select_q_spare11 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQSPARE12 IF_QP select_q_in_p select_q_spare12 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRQSPARE11 select_q_spare11 select_q_spare1 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRQSPARE12 select_q_spare12 select_q_spare1 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWQSPARE2 select_q_spare2 VSS select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQSPARE2 select_q_spare2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQSPARE21 IF_QN select_q_in_p select_q_spare21 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMQSPARE22 IF_QP select_q_in_n select_q_spare22 VSS sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRQSPARE21 select_q_spare21 select_q_spare2 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XRQSPARE22 select_q_spare22 select_q_spare2 VSS sky130_fd_pr__res_high_po w=10 l=11.0
XMWQDC select_q_dc DIV_DC select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQDC select_q_dc DIV_DC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the DC pair off, since a floating source leaks a slow offset through the D pair
XMQDC1 IF_QN DIV_DC select_q_dc VSS sky130_fd_pr__nfet_01v8 W=14.53 L=0.5 ad=4.21 as=4.21 pd=29.64 ps=29.64  $ split 14.53:9.47 puts band 2 0.8 dB above band 1 at tt and 0.8 dB below at ss_hot
XMQDC2 IF_QP DIV_DC select_q_dc VSS sky130_fd_pr__nfet_01v8 W=9.47 L=0.5 ad=2.75 as=2.75 pd=19.52 ps=19.52
XRQUP if_top IF_QP VSS sky130_fd_pr__res_high_po w=10 l=60.2  $ 2 kohm, w 10 for a 0.1% match
XRQUN if_top IF_QN VSS sky130_fd_pr__res_high_po w=10 l=60.2
* I filter stage
* The filter stage buffers the ladder from the selector, so the shaping poles stay on MIM caps. The
* selector is AC-coupled, which keeps the limiter's and this stage's offsets off the RF port.
XMBI1 shape_i4_p shape_i3_n filter_i1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 300 uA a side; clips the peaks a little, which the two poles behind it remove
XMBI2 shape_i4_n shape_i3_p filter_i2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRBI1 filter_i1 filter_i_tail VSS sky130_fd_pr__res_high_po w=4 l=0.7  $ 150 ohm
XRBI2 filter_i2 filter_i_tail VSS sky130_fd_pr__res_high_po w=4 l=0.7
XRBIP VDD shape_i4_p VSS sky130_fd_pr__res_high_po w=4 l=13.5  $ 1.2 kohm, CM 1.44 V
XRBIN VDD shape_i4_n VSS sky130_fd_pr__res_high_po w=4 l=13.5
XCBIP shape_i4_p VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF; with the drains and the last section, third pole near 600 MHz
XCBIN shape_i4_n VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRFIP shape_i4_p shape_i5_p VSS sky130_fd_pr__res_high_po w=4 l=2.42  $ 300 ohm
XRFIN shape_i4_n shape_i5_n VSS sky130_fd_pr__res_high_po w=4 l=2.42
XCFIP shape_i5_p VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF, fourth pole; the selector gates add about 40% through the coupling cap
XCFIN shape_i5_n VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCCIP shape_i5_p select_i_in_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, five times the selector's gate load
XCCIN shape_i5_n select_i_in_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRGIP select_bias select_i_in_p VSS sky130_fd_pr__res_high_po w=1 l=3.45  $ 1.5 kohm, high-pass near 60 MHz
XRGIN select_bias select_i_in_n VSS sky130_fd_pr__res_high_po w=1 l=3.45

* Q filter stage
XMBQ1 shape_q4_p shape_q3_n filter_q1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 300 uA a side; clips the peaks a little, which the two poles behind it remove
XMBQ2 shape_q4_n shape_q3_p filter_q2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRBQ1 filter_q1 filter_q_tail VSS sky130_fd_pr__res_high_po w=4 l=0.7  $ 150 ohm
XRBQ2 filter_q2 filter_q_tail VSS sky130_fd_pr__res_high_po w=4 l=0.7
XRBQP VDD shape_q4_p VSS sky130_fd_pr__res_high_po w=4 l=13.5  $ 1.2 kohm, CM 1.44 V
XRBQN VDD shape_q4_n VSS sky130_fd_pr__res_high_po w=4 l=13.5
XCBQP shape_q4_p VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF; with the drains and the last section, third pole near 600 MHz
XCBQN shape_q4_n VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRFQP shape_q4_p shape_q5_p VSS sky130_fd_pr__res_high_po w=4 l=2.42  $ 300 ohm
XRFQN shape_q4_n shape_q5_n VSS sky130_fd_pr__res_high_po w=4 l=2.42
XCFQP shape_q5_p VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF, fourth pole; the selector gates add about 40% through the coupling cap
XCFQN shape_q5_n VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCCQP shape_q5_p select_q_in_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, five times the selector's gate load
XCCQN shape_q5_n select_q_in_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRGQP select_bias select_q_in_p VSS sky130_fd_pr__res_high_po w=1 l=3.45  $ 1.5 kohm, high-pass near 60 MHz
XRGQN select_bias select_q_in_n VSS sky130_fd_pr__res_high_po w=1 l=3.45

* filter tails and selector gate bias
XMTBI filter_i_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 600 uA, 6 units
XMTBQ filter_q_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Selector gates sit one replica Vgs plus 0.5 V above ground, so the selector tails keep their
* headroom at ss_cold while the pairs stay out of triode with the lower output common mode.
* The node sees about 13 kohm and the four 1 pF coupling caps, so a common-mode step from the
* filter outputs takes tens of ns to leave the gates. The supply ramp makes one (1.49 V at
* 5 ns against about 1.25 V settled, ss_hot), and the selector tails starve until it has gone.
XRSBT VDD select_bias VSS sky130_fd_pr__res_high_po w=1 l=78.83  $ 26 kohm, about 25 uA
XRSBB select_bias select_bias_d VSS sky130_fd_pr__res_high_po w=1 l=72.68  $ 24 kohm
XMSB select_bias_d select_bias_d VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=1 ad=0.7 as=0.7 pd=5.38 ps=5.38  $ selector device at a tenth of its width

* IF common mode
* This one resistor sets the common mode at the RF port. It carries both selector tails (1 mA), so
* every 100 ohm moves IF_I and IF_Q down by 0.1 V. 200 ohm gives about 1.19 V at tt.
XRCM VDD if_top VSS sky130_fd_pr__res_high_po w=10 l=4.86
.ends divider
