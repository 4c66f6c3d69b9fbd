* model_lo: LO through the mixer, each trim bit at a DC IF, then a 528 MHz IF on one cell at a time

* leaves in the top's instance order, so draw k matches the whole circuit's
XBIAS iref tail_i tail_q tail_op tail_on ib_qbuf ib_div vdd 0 bias_tree
XCORE lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b 0 mixer_core
XQBUF loi_p loi_n loq_p loq_n ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0 lo_ip lo_in lo_qp lo_qn ib_qbuf vdd 0 quad_buffer

* wire estimates outside the core, as in the top
CW_LOIP lo_ip 0 20f
CW_LOIN lo_in 0 20f
CW_LOQP lo_qp 0 20f
CW_LOQN lo_qn 0 20f
CW_IFIP if_ip 0 15f
CW_IFIN if_in 0 15f
CW_IFQP if_qp 0 15f
CW_IFQN if_qn 0 15f
ROUTP tail_op 0 1k
ROUTN tail_on 0 1k

* The tank is held at VDD and its current is the output, so each segment settles in a few
* LO periods instead of the tank's 0.46 ns envelope time constant.
VDD vdd 0 {vdd}
VTP vdd tank_p 0
VTN vdd tank_n 0
VCA cap_a 0 0
VCB cap_b 0 0

* LO, 3960 MHz quadrature (Q lags I), 50 ohm sources
VLOIP loi_p_s 0 sin(1.2 0.25 3.96g 0 0 90)
VLOIN loi_n_s 0 sin(1.2 -0.25 3.96g 0 0 90)
VLOQP loq_p_s 0 sin(1.2 0.25 3.96g 0 0 0)
VLOQN loq_n_s 0 sin(1.2 -0.25 3.96g 0 0 0)
RLOIP loi_p_s loi_p 50
RLOIN loi_n_s loi_n 50
RLOQP loq_p_s loq_p 50
RLOQN loq_n_s loq_n 50

* reference current from VDD through a pfet mirror, after the circuit
IREFSET pref 0 100u
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* RF ports at the IF common mode. A DC step of if_dv on the I cell while the trim bits move,
* then a 528 MHz IF on the I cell and then on the Q cell, each at its own port's amplitude in the
* IF deck, since the RF pairs compress at ff_cold. The model sets if_cm, if_dv, if_amp_i and
* if_amp_q from its IF deck and divides each cell's output by its own port voltage.
.param if_cm=1.15 if_dv=0.1 if_amp_i=0.2 if_amp_q=0.2
VDVI dvi 0 pwl(0 0 0.73n 0 0.75n {if_dv/2} 7.48n {if_dv/2} 7.50n 0)
VGATEI gate_i 0 pwl(0 0 7.4800n 0 7.5000n 1 11.7679n 1 11.7879n 0)
VGATEQ gate_q 0 pwl(0 0 11.7679n 0 11.7879n 1)
BIP if_ip_s 0 v = {if_cm} + v(dvi) + v(gate_i) * {if_amp_i/2} * sin(2 * pi * 528e6 * time)
BIN if_in_s 0 v = {if_cm} - v(dvi) - v(gate_i) * {if_amp_i/2} * sin(2 * pi * 528e6 * time)
BQP if_qp_s 0 v = {if_cm} + v(gate_q) * {if_amp_q/2} * sin(2 * pi * 528e6 * time)
BQN if_qn_s 0 v = {if_cm} - v(gate_q) * {if_amp_q/2} * sin(2 * pi * 528e6 * time)
RIP if_ip_s if_ip 200
RIN if_in_s if_in 200
RQP if_qp_s if_qp 200
RQN if_qn_s if_qn 200

* trim segments of 0.75 ns: none, I at (8, 8), then PH 9, 10, 12, 0 and GN 9, 10, 12, 0;
* back at (8, 8) for the 528 MHz segments
VPH3 ph3 0 pwl(0 {vdd} 3.73n {vdd} 3.75n 0 4.48n 0 4.50n {vdd})
VPH2 ph2 0 pwl(0 0 2.98n 0 3.00n {vdd} 3.73n {vdd} 3.75n 0)
VPH1 ph1 0 pwl(0 0 2.23n 0 2.25n {vdd} 2.98n {vdd} 3.00n 0)
VPH0 ph0 0 pwl(0 0 1.48n 0 1.50n {vdd} 2.23n {vdd} 2.25n 0)
VGN3 gn3 0 pwl(0 {vdd} 6.73n {vdd} 6.75n 0 7.48n 0 7.50n {vdd})
VGN2 gn2 0 pwl(0 0 5.98n 0 6.00n {vdd} 6.73n {vdd} 6.75n 0)
VGN1 gn1 0 pwl(0 0 5.23n 0 5.25n {vdd} 5.98n {vdd} 6.00n 0)
VGN0 gn0 0 pwl(0 0 4.48n 0 4.50n {vdd} 5.23n {vdd} 5.25n 0)

.save i(vtp) i(vtn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn)

.control
set num_threads=1
tran 6p 16.0758n 0 6p
set wr_singlescale
set wr_vecnames
wrdata model_lo.txt i(vtp) i(vtn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.endc
.end
