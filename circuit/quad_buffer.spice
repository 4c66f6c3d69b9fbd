* quad_buffer: interpolating quadrature LO buffer with phase and gain trim

.subckt quad_buffer LOI_P LOI_N LOQ_P LOQ_N PH3 PH2 PH1 PH0 GN3 GN2 GN1 GN0 LO_IP LO_IN LO_QP LO_QN IB_QBUF VDD VSS

* tail mirror reference
xbias IB_QBUF IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 17 uA/um at 550 uA, gm/ID 8 (tables: nfet L=0.5)
xbias_decap IB_QBUF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF against 2f tail ripple on the shared gate line, bottom plate on VSS

* LO_Q = I + Q, fixed tails
xq_ip LO_QN LOI_P TQ_I VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 42 uA/um balanced, VGS-VT about 0.18 (tables: nfet L=0.15), so 0.5 V differential switches it fully
xq_in LO_QP LOI_N TQ_I VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xq_qp LO_QN LOQ_P TQ_Q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xq_qn LO_QP LOQ_N TQ_Q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip

* LO_Q tails copy the LO_I tails at code (8,8), units and switch loading included.
* Without the copy the tail capacitance differs and code (8,8) sits 0.3 deg off.
xq_tail_i TQ_I IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 ad=16.47 as=16.47 pd=114.18 ps=114.18 $ as xi_tail_i
xq_ph_src_i TQ_PH_I IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 m=8 mult=8 $ 8 PH units
xq_ph_sw_i TQ_I VDD TQ_PH_I VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xq_gn_src_i TQ_GN_I IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 mult=8 $ 8 GN units
xq_gn_sw_i TQ_I VDD TQ_GN_I VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xq_off_sw_i TQ_I VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ the 15 switch units that are off at code (8,8)
xq_tail_q TQ_Q IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 ad=16.47 as=16.47 pd=114.18 ps=114.18 $ as xi_tail_i
xq_ph_src_q TQ_PH_Q IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 m=8 mult=8 $ as xq_ph_src_i
xq_ph_sw_q TQ_Q VDD TQ_PH_Q VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xq_gn_src_q TQ_GN_Q IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 mult=8 $ as xq_gn_src_i
xq_gn_sw_q TQ_Q VDD TQ_GN_Q VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xq_off_sw_q TQ_Q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ as xq_off_sw_i
xq_load_p VDD LO_QP VSS sky130_fd_pr__res_high_po w=7 l=7.1 $ 390 ohm, 0.33 V drop at 1.7 mA gives 1.47 V common mode, 7 um wide for 0.4% head and body mismatch
xq_load_n VDD LO_QN VSS sky130_fd_pr__res_high_po w=7 l=7.1 $ as xq_load_p

* LO_I = I - Q, trimmed tails
xi_ip LO_IN LOI_P TI_I VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xi_in LO_IP LOI_N TI_I VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xi_qp LO_IP LOQ_P TI_Q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xi_qn LO_IN LOQ_N TI_Q VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xq_ip
xi_tail_i TI_I IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 ad=16.47 as=16.47 pd=114.18 ps=114.18 $ 0.85 mA with 8 PH and 8 GN units at code (8,8), 28 um2 for 0.6% current sigma at gm/ID 9
xi_tail_q TI_Q IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=56.8 l=0.5 ad=16.47 as=16.47 pd=114.18 ps=114.18 $ as xi_tail_i
xi_load_p VDD LO_IP VSS sky130_fd_pr__res_high_po w=7 l=7.1 $ as xq_load_p
xi_load_n VDD LO_IN VSS sky130_fd_pr__res_high_po w=7 l=7.1 $ as xq_load_p

* phase trim, a set bit moves its unit to the -Q pair
xph_inv0p PH0_B PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xph_inv0n PH0_B PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum drive
xph_inv1p PH1_B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xph_inv1n PH1_B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum drive
xph_inv2p PH2_B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xph_inv2n PH2_B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum drive
xph_inv3p PH3_B PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xph_inv3n PH3_B PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum drive

xph_src0 PH_D0 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 $ 8.7 uA unit for a 0.53 deg step, narrow width lowers its mirror ratio
xph_src1 PH_D1 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 m=2 mult=2 $ unit copies keep the narrow-width error proportional to the weight
xph_src2 PH_D2 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 m=4 mult=4 $ as xph_src1
xph_src3 PH_D3 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 m=8 mult=8 $ as xph_src1
xph_q0 TI_Q PH0 PH_D0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch copies track the unit count so the capacitance moved between tails scales with the weight
xph_i0 TI_I PH0_B PH_D0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xph_q0
xph_q1 TI_Q PH1 PH_D1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ as xph_q0
xph_i1 TI_I PH1_B PH_D1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ as xph_q0
xph_q2 TI_Q PH2 PH_D2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ as xph_q0
xph_i2 TI_I PH2_B PH_D2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ as xph_q0
xph_q3 TI_Q PH3 PH_D3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xph_i3 TI_I PH3_B PH_D3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0

* fixed unit on the I side, to balance code 8
xph_src_fixed PH_DF IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34 $ as xph_src0
xph_fixed TI_I VDD PH_DF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, same stack as the steered units

* gain trim, equal current into both LO_I pairs
xgn_src0i GN_DI0 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 7.1 uA a side for a 0.063 dB step
xgn_src0q GN_DQ0 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xgn_src0i
xgn_src1i GN_DI1 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2 mult=2 $ as xph_src1
xgn_src1q GN_DQ1 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2 mult=2 $ as xph_src1
xgn_src2i GN_DI2 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 mult=4 $ as xph_src1
xgn_src2q GN_DQ2 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 mult=4 $ as xph_src1
xgn_src3i GN_DI3 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 mult=8 $ as xph_src1
xgn_src3q GN_DQ3 IB_QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 mult=8 $ as xph_src1
xgn_i0 TI_I GN0 GN_DI0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xph_q0
xgn_q0 TI_Q GN0 GN_DQ0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xph_q0
xgn_i1 TI_I GN1 GN_DI1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ as xph_q0
xgn_q1 TI_Q GN1 GN_DQ1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ as xph_q0
xgn_i2 TI_I GN2 GN_DI2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ as xph_q0
xgn_q2 TI_Q GN2 GN_DQ2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ as xph_q0
xgn_i3 TI_I GN3 GN_DI3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0
xgn_q3 TI_Q GN3 GN_DQ3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ as xph_q0

* wiring
c_lo_ip LO_IP VSS 5f $ wire/parasitic estimate
c_lo_in LO_IN VSS 5f $ wire/parasitic estimate
c_lo_qp LO_QP VSS 5f $ wire/parasitic estimate
c_lo_qn LO_QN VSS 5f $ wire/parasitic estimate
c_loi_p LOI_P VSS 10f $ wire/parasitic estimate, input routed to both buffers
c_loi_n LOI_N VSS 10f $ wire/parasitic estimate, input routed to both buffers
c_loq_p LOQ_P VSS 10f $ wire/parasitic estimate, input routed to both buffers
c_loq_n LOQ_N VSS 10f $ wire/parasitic estimate, input routed to both buffers
c_tq_i TQ_I VSS 3f $ wire/parasitic estimate
c_tq_q TQ_Q VSS 3f $ wire/parasitic estimate
c_ti_i TI_I VSS 3f $ wire/parasitic estimate
c_ti_q TI_Q VSS 3f $ wire/parasitic estimate

.ends quad_buffer
