* Tri-mode CML divide-by-2 with IF shaping
.subckt divider CK_P CK_N DIV_CW DIV_CCW DIV_DC IF_IP IF_IN IF_QP IF_QN IB_DIV VDD VSS
* Start-up: .nodeset or .ic master_p (x<inst>.master_p) a few 100 mV above master_n to leave the metastable point

* tail mirrors, L 0.5 so the bias line charges within a few ns of the supply ramp
XMB IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 100 uA diode, Vov about 0.2 V (hand calc, KP 270 uA/V2)
XMTC clock_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 300 uA, 6 units
XMTM master_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ 250 uA, 5 units
XMTS slave_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.80 as=5.80 pd=40.58 ps=40.58  $ 250 uA, 5 units
XMTSI shape_i_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 200 uA, 4 units
XMTSQ shape_q_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 200 uA, 4 units
XMTXI select_i_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 400 uA, 8 units
XMTXQ select_q_tail IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 400 uA, 8 units

* clock input stage
XMC1 clock_n CK_P clock_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ WL 7.2 um2, offset sigma 1.8 mV = 0.1% duty (Pelgrom)
XMC2 clock_p CK_N clock_tail VSS sky130_fd_pr__nfet_01v8 W=24 L=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matched to MC1
XRCCM VDD clock_top VSS sky130_fd_pr__res_high_po w=4 l=20.88  $ drops the clock CM to about 1.0 V for the latch clock pairs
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

* I shaping: limiter, then three RC poles near 600 MHz
XMHI1 shape_i1_n master_p shape_i_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limits, 200 uA switched fully, 0.64 V swing
XMHI2 shape_i1_p master_n shape_i_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRHICM VDD shape_i_top VSS sky130_fd_pr__res_high_po w=4 l=12.88  $ sets the selector gate CM near 1.25 V
XRHI1P shape_i_top shape_i1_p VSS sky130_fd_pr__res_high_po w=2 l=18.46  $ first pole, 3.2 kohm with the 78 fF
XCHI1P shape_i1_p VSS sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09  $ bottom plate on VSS
XRHI2P shape_i1_p shape_i2_p VSS sky130_fd_pr__res_high_po w=2 l=30.15  $ second pole
XCHI2P shape_i2_p VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
XRHI3P shape_i2_p shape_i3_p VSS sky130_fd_pr__res_high_po w=2 l=93.54  $ third pole, with about 10 fF of selector gates
XCHI3P shape_i3_p VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRHI1N shape_i_top shape_i1_n VSS sky130_fd_pr__res_high_po w=2 l=18.46
XCHI1N shape_i1_n VSS sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09
XRHI2N shape_i1_n shape_i2_n VSS sky130_fd_pr__res_high_po w=2 l=30.15
XCHI2N shape_i2_n VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
XRHI3N shape_i2_n shape_i3_n VSS sky130_fd_pr__res_high_po w=2 l=93.54
XCHI3N shape_i3_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* Q shaping
XMHQ1 shape_q1_n slave_p shape_q_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limits, 200 uA switched fully, 0.64 V swing
XMHQ2 shape_q1_p slave_n shape_q_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRHQCM VDD shape_q_top VSS sky130_fd_pr__res_high_po w=4 l=12.88  $ sets the selector gate CM near 1.25 V
XRHQ1P shape_q_top shape_q1_p VSS sky130_fd_pr__res_high_po w=2 l=18.46  $ first pole, 3.2 kohm with the 78 fF
XCHQ1P shape_q1_p VSS sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09  $ bottom plate on VSS
XRHQ2P shape_q1_p shape_q2_p VSS sky130_fd_pr__res_high_po w=2 l=30.15  $ second pole
XCHQ2P shape_q2_p VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
XRHQ3P shape_q2_p shape_q3_p VSS sky130_fd_pr__res_high_po w=2 l=93.54  $ third pole, with about 10 fF of selector gates
XCHQ3P shape_q3_p VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRHQ1N shape_q_top shape_q1_n VSS sky130_fd_pr__res_high_po w=2 l=18.46
XCHQ1N shape_q1_n VSS sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09
XRHQ2N shape_q1_n shape_q2_n VSS sky130_fd_pr__res_high_po w=2 l=30.15
XCHQ2N shape_q2_n VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
XRHQ3N shape_q2_n shape_q3_n VSS sky130_fd_pr__res_high_po w=2 l=93.54
XCHQ3N shape_q3_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* I selector: +I in both sequences
XMWICW select_i_cw DIV_CW select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 100 ohm on
XMPICW select_i_cw DIV_CW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the idle pair's sources at VDD
XMICW1 IF_IN shape_i3_p select_i_cw1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm 1.4 mS at 150 uA, offset sigma 3.4 mV
XMICW2 IF_IP shape_i3_n select_i_cw2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRICW1 select_i_cw1 select_i_cw VSS sky130_fd_pr__res_high_po w=2 l=0.30  $ sets the IF amplitude, Gm about 1 mS into 2.5 kohm
XRICW2 select_i_cw2 select_i_cw VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWICCW select_i_ccw DIV_CCW select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPICCW select_i_ccw DIV_CCW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICCW1 IF_IN shape_i3_p select_i_ccw1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMICCW2 IF_IP shape_i3_n select_i_ccw2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRICCW1 select_i_ccw1 select_i_ccw VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRICCW2 select_i_ccw2 select_i_ccw VSS sky130_fd_pr__res_high_po w=2 l=0.30
* Spare pairs stay off. Their gate-drain coupling cancels that of the idle pairs, so I and Q see the same feedthrough in every mode and none in DC mode.
XMWISPARE1 select_i_spare1 VSS select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPISPARE1 select_i_spare1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMISPARE11 IF_IN shape_i3_n select_i_spare11 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMISPARE12 IF_IP shape_i3_p select_i_spare12 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRISPARE11 select_i_spare11 select_i_spare1 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRISPARE12 select_i_spare12 select_i_spare1 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWISPARE2 select_i_spare2 VSS select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPISPARE2 select_i_spare2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMISPARE21 IF_IN shape_i3_n select_i_spare21 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMISPARE22 IF_IP shape_i3_p select_i_spare22 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRISPARE21 select_i_spare21 select_i_spare2 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRISPARE22 select_i_spare22 select_i_spare2 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWIDC select_i_dc DIV_DC select_i_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPIDC select_i_dc DIV_DC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the DC pair off; a floating source leaks a slow offset through the 12:8 pair
XMIDC1 IF_IN VDD select_i_dc VSS sky130_fd_pr__nfet_01v8 W=11.5 L=0.5 ad=3.34 as=3.34 pd=23.58 ps=23.58  $ sets D: ratio 11.5:8.5, D about 0.15 x 2.5 kohm x 400 uA, band 2 tank near bands 1 and 3
XMIDC2 IF_IP VDD select_i_dc VSS sky130_fd_pr__nfet_01v8 W=8.5 L=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
XRIUP VDD IF_IP VSS sky130_fd_pr__res_high_po w=4 l=29.56  $ 2.5 kohm, 1.3 V at 200 uA for the mixer tail headroom
XRIUN VDD IF_IN VSS sky130_fd_pr__res_high_po w=4 l=29.56

* Q selector: -Q clockwise (Q leads I), +Q counter-clockwise
XMWQCW select_q_cw DIV_CW select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 100 ohm on
XMPQCW select_q_cw DIV_CW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the idle pair's sources at VDD
XMQCW1 IF_QN shape_q3_n select_q_cw1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gm 1.4 mS at 150 uA, offset sigma 3.4 mV
XMQCW2 IF_QP shape_q3_p select_q_cw2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQCW1 select_q_cw1 select_q_cw VSS sky130_fd_pr__res_high_po w=2 l=0.30  $ sets the IF amplitude, Gm about 1 mS into 2.5 kohm
XRQCW2 select_q_cw2 select_q_cw VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWQCCW select_q_ccw DIV_CCW select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQCCW select_q_ccw DIV_CCW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCCW1 IF_QN shape_q3_p select_q_ccw1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQCCW2 IF_QP shape_q3_n select_q_ccw2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQCCW1 select_q_ccw1 select_q_ccw VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRQCCW2 select_q_ccw2 select_q_ccw VSS sky130_fd_pr__res_high_po w=2 l=0.30
* spare pairs
XMWQSPARE1 select_q_spare1 VSS select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQSPARE1 select_q_spare1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQSPARE11 IF_QN shape_q3_n select_q_spare11 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQSPARE12 IF_QP shape_q3_p select_q_spare12 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQSPARE11 select_q_spare11 select_q_spare1 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRQSPARE12 select_q_spare12 select_q_spare1 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWQSPARE2 select_q_spare2 VSS select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQSPARE2 select_q_spare2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQSPARE21 IF_QN shape_q3_p select_q_spare21 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQSPARE22 IF_QP shape_q3_n select_q_spare22 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQSPARE21 select_q_spare21 select_q_spare2 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XRQSPARE22 select_q_spare22 select_q_spare2 VSS sky130_fd_pr__res_high_po w=2 l=0.30
XMWQDC select_q_dc DIV_DC select_q_tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQDC select_q_dc DIV_DC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the DC pair off; a floating source leaks a slow offset through the 12:8 pair
XMQDC1 IF_QN VDD select_q_dc VSS sky130_fd_pr__nfet_01v8 W=11.5 L=0.5 ad=3.34 as=3.34 pd=23.58 ps=23.58  $ sets D: ratio 11.5:8.5, D about 0.15 x 2.5 kohm x 400 uA, band 2 tank near bands 1 and 3
XMQDC2 IF_QP VDD select_q_dc VSS sky130_fd_pr__nfet_01v8 W=8.5 L=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
XRQUP VDD IF_QP VSS sky130_fd_pr__res_high_po w=4 l=29.56  $ 2.5 kohm, 1.3 V at 200 uA for the mixer tail headroom
XRQUN VDD IF_QN VSS sky130_fd_pr__res_high_po w=4 l=29.56
.ends divider
