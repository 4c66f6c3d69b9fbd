* model_tank: tank and out_buffer response to a test current at TANK, bands 1 and 3

* leaves in the top's instance order, so draw k matches the whole circuit's
XBIAS iref tail_i tail_q tail_op tail_on ib_qbuf ib_div vdd 0 bias_tree
XCORE lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b 0 mixer_core
XQBUF loi_p loi_n loq_p loq_n ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0 lo_ip lo_in lo_qp lo_qn ib_qbuf vdd 0 quad_buffer
XDIV ck_p ck_n div_cw div_ccw div_dc if_ip if_in if_qp if_qn ib_div vdd 0 divider
XLOAD tank_p tank_n vdd 0 load_inductor
XOUT tank_p tank_n out_p out_n tail_op tail_on vdd 0 out_buffer

* wire estimates outside the core, as in the top
CW_LOIP lo_ip 0 20f
CW_LOIN lo_in 0 20f
CW_LOQP lo_qp 0 20f
CW_LOQN lo_qn 0 20f
CW_IFIP if_ip 0 15f
CW_IFIN if_in 0 15f
CW_IFQP if_qp 0 15f
CW_IFQN if_qn 0 15f
CW_DIVCW div_cw 0 10f
CW_DIVCCW div_ccw 0 10f
CW_DIVDC div_dc 0 10f
* output load
COUTP out_p 0 100f
COUTN out_n 0 100f

VDD vdd 0 {vdd}

* latch start-up off the metastable point
.nodeset v(xdiv.master_p)=1.8 v(xdiv.master_n)=1.3

* LO and clock at their common mode through 50 ohm: the switches sit balanced
VLOIP loi_p_s 0 dc 1.2 ac 1
VLOIN loi_n_s 0 1.2
VLOQP loq_p_s 0 1.2
VLOQN loq_n_s 0 1.2
RLOIP loi_p_s loi_p 50
RLOIN loi_n_s loi_n 50
RLOQP loq_p_s loq_p 50
RLOQN loq_n_s loq_n 50
VCKP ck_p_s 0 1.2
VCKN ck_n_s 0 1.2
RCKP ck_p_s ck_p 50
RCKN ck_n_s ck_n 50

* reference current from VDD through a pfet mirror, after the circuit
IREFSET pref 0 100u
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* band 1's lines; the control block switches the bank to band 3's
VCW cw_s 0 0
VCCW ccw_s 0 {vdd}
VDC dc_s 0 0
VCA ca_s 0 {vdd}
VCB cb_s 0 {vdd}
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

* differential test current into the tank
IINP 0 tank_p dc 0 ac 0.5
IINN tank_n 0 dc 0 ac 0.5

.control
set num_threads=1
* KLU gives wrong .noise results, and the noise runs follow the AC runs
option sparse
* VLOIP is only the noise runs' input reference
alter VLOIP ac = 0
op
ac lin 50 264meg 13.2g
let tank = v(tank_p) - v(tank_n)
let out = v(out_p) - v(out_n)
wrdata model_tank_band1.txt tank out
alter VCA dc = 0
alter VCB dc = 0
op
ac lin 50 264meg 13.2g
let tank = v(tank_p) - v(tank_n)
let out = v(out_p) - v(out_n)
wrdata model_tank_band3.txt tank out
alter VLOIP ac = 1
* noise runs
.endc
.end
