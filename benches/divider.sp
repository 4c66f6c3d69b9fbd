* divider: top-order prefix through the divider, clockwise then counter-clockwise

* leaves in the top's instance order, so draw k matches the whole circuit's
XBIAS iref tail_i tail_q tail_op tail_on ib_qbuf ib_div vdd 0 bias_tree
XCORE lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b 0 mixer_core
XQBUF loi_p loi_n loq_p loq_n ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0 lo_ip lo_in lo_qp lo_qn ib_qbuf vdd 0 quad_buffer
XDIV ck_p ck_n div_cw div_ccw div_dc if_ip if_in if_qp if_qn ib_div vdd_div 0 divider
XLOAD tank_p tank_n vdd 0 load_inductor

* wire estimates outside the core, as in the top
CW_LOIP lo_ip 0 20f
CW_LOIN lo_in 0 20f
CW_LOQP lo_qp 0 20f
CW_LOQN lo_qn 0 20f
CW_IFIP if_ip 0 15f
CW_IFIN if_in 0 15f
CW_IFQP if_qp 0 15f
CW_IFQN if_qn 0 15f

* out_buffer input in place of the stage itself
COBP tank_p 0 35f
COBN tank_n 0 35f
ROUTP tail_op 0 1k
ROUTN tail_on 0 1k

* supply at its final value, so the transient starts from a settled bias point
VDD vdd 0 {vdd}
VDIV vdd vdd_div 0

* latch start-up off the metastable point
.nodeset v(xdiv.master_p)=1.8 v(xdiv.master_n)=1.3

* LO, 3960 MHz quadrature (Q lags I), 50 ohm sources
VLOIP loi_p_s 0 sin(1.2 0.25 3.96g 0 0 90)
VLOIN loi_n_s 0 sin(1.2 -0.25 3.96g 0 0 90)
VLOQP loq_p_s 0 sin(1.2 0.25 3.96g 0 0 0)
VLOQN loq_n_s 0 sin(1.2 -0.25 3.96g 0 0 0)
RLOIP loi_p_s loi_p 50
RLOIN loi_n_s loi_n 50
RLOQP loq_p_s loq_p 50
RLOQN loq_n_s loq_n 50

* clock, 1056 MHz, 50 ohm sources
VCKP ck_p_s 0 sin(1.2 0.3 1.056g 0 0 0)
VCKN ck_n_s 0 sin(1.2 -0.3 1.056g 0 0 0)
RCKP ck_p_s ck_p 50
RCKN ck_n_s ck_n 50

* reference current from VDD through a pfet mirror, so the IREF pin sees real compliance.
* It follows the circuit to keep the circuit's mismatch draws first.
IREFSET pref 0 100u
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mode lines as hop_logic drives them: clockwise (band 3), then counter-clockwise (band 1) at 20.3 ns
VCW cw_s 0 pwl(0 {vdd} 20.3n {vdd} 20.35n 0)
VCCW ccw_s 0 pwl(0 0 20.3n 0 20.35n {vdd})
VDC dc_s 0 0
VCA ca_s 0 pwl(0 0 20.3n 0 20.35n {vdd})
VCB cb_s 0 pwl(0 0 20.3n 0 20.35n {vdd})
RCW cw_s div_cw 200
RCCW ccw_s div_ccw 200
RDC dc_s div_dc 200
RCA ca_s cap_a 100
RCB cb_s cap_b 100

* trim pins at the untrimmed code (8, 8)
VPH3 ph3 0 {vdd}
VPH2 ph2 0 0
VPH1 ph1 0 0
VPH0 ph0 0 0
VGN3 gn3 0 {vdd}
VGN2 gn2 0 0
VGN1 gn1 0 0
VGN0 gn0 0 0

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(div_ccw) i(vdiv) v(tail_i) v(tail_q)

.control
set num_threads=1
tran 10p 31.3n 0 10p
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(div_ccw) i(vdiv) v(tail_i) v(tail_q)
.endc
.end
