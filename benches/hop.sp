* hop: whole circuit, six hops 8.5 ns apart
.include circuit/cicada_hop.spice

XDUT vdd 0 loi_p loi_n loq_p loq_n ck_p ck_n iref band1 band0 hop rst_n
+ ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0 out_p out_n cicada_hop

* supply ramp
VDD vdd 0 pwl(0 0 2n {vdd})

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
IREFSET pref 0 pwl(0 0 2n 100u)
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* band select: band 2 from reset, then 2-3-1-2-1-3-2 with every HOP edge 20 ps after a clock
* edge; the trim bench takes every transition at five offsets on the mismatch draws. The BAND
* and HOP lines are written by `python3 -m cicada.schedule 3,1,2,1,3,2 16 8 0 1`.
VRST rst_s 0 pwl(0 0 3n 0 3.05n {vdd})
VB1 band1_s 0 pwl(0.00000n {vdd} 23.61621n {vdd} 23.66621n 0 32.13894n 0 32.18894n {vdd} 40.66167n
+ {vdd} 40.71167n 0 49.18439n 0 49.23439n {vdd})
VB0 band0_s 0 pwl(0.00000n 0 15.09348n 0 15.14348n {vdd} 32.13894n {vdd} 32.18894n 0 40.66167n 0
+ 40.71167n {vdd} 57.70712n {vdd} 57.75712n 0)
VHOP hop_s 0 pwl(0.00000n 0 16.09348n 0 16.14348n {vdd} 18.14348n {vdd} 18.19348n 0 24.61621n 0
+ 24.66621n {vdd} 26.66621n {vdd} 26.71621n 0 33.13894n 0 33.18894n {vdd} 35.18894n {vdd} 35.23894n
+ 0 41.66167n 0 41.71167n {vdd} 43.71167n {vdd} 43.76167n 0 50.18439n 0 50.23439n {vdd} 52.23439n
+ {vdd} 52.28439n 0 58.70712n 0 58.75712n {vdd} 60.75712n {vdd} 60.80712n 0)
RRST rst_s rst_n 100
RB1 band1_s band1 100
RB0 band0_s band0 100
RHOP hop_s hop 100

* trim pins at the untrimmed code (8, 8)
VPH3 ph3 0 {vdd}
VPH2 ph2 0 0
VPH1 ph1 0 0
VPH0 ph0 0 0
VGN3 gn3 0 {vdd}
VGN2 gn2 0 0
VGN1 gn1 0 0
VGN0 gn0 0 0

* output load
COUTP out_p 0 100f
COUTN out_n 0 100f

.save v(out_p) v(out_n) v(hop) v(band1) v(band0) v(xdut.div_cw) v(xdut.div_ccw) v(xdut.div_dc) v(xdut.cap_a) v(xdut.cap_b)

.control
set num_threads=1
tran 5p 67.255n 0 5p
set wr_singlescale
set wr_vecnames
wrdata hop.txt v(out_p) v(out_n) v(hop) v(band1) v(band0) v(xdut.div_cw) v(xdut.div_ccw) v(xdut.div_dc) v(xdut.cap_a) v(xdut.cap_b)
.endc
.end
