* hop: whole circuit, twelve hops 8 ns apart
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

* band select: reset to band 2, then 2-3-1-2-1-3-2 twice, the second pass shifted by
* half an IF period so each transition meets two IF phases; the first hop waits for the
* divider's start-up
VRST rst_s 0 pwl(0 0 3n 0 3.05n {vdd})
VB1 band1_s 0 pwl(0 {vdd} 21.000n {vdd} 21.050n 0 29.000n 0 29.050n {vdd} 37.000n {vdd} 37.050n 0 
+ 45.000n 0 45.050n {vdd} 69.947n {vdd} 69.997n 0 77.947n 0 77.997n {vdd} 85.947n {vdd} 85.997n 0 
+ 93.947n 0 93.997n {vdd})
VB0 band0_s 0 pwl(0 0 13.000n 0 13.050n {vdd} 29.000n {vdd} 29.050n 0 37.000n 0 37.050n {vdd} 
+ 53.000n {vdd} 53.050n 0 61.947n 0 61.997n {vdd} 77.947n {vdd} 77.997n 0 85.947n 0 85.997n {vdd} 
+ 101.947n {vdd} 101.997n 0)
VHOP hop_s 0 pwl(0 0 14.000n 0 14.050n {vdd} 16.000n {vdd} 16.050n 0 22.000n 0 22.050n {vdd} 
+ 24.000n {vdd} 24.050n 0 30.000n 0 30.050n {vdd} 32.000n {vdd} 32.050n 0 38.000n 0 38.050n {vdd} 
+ 40.000n {vdd} 40.050n 0 46.000n 0 46.050n {vdd} 48.000n {vdd} 48.050n 0 54.000n 0 54.050n {vdd} 
+ 56.000n {vdd} 56.050n 0 62.947n 0 62.997n {vdd} 64.947n {vdd} 64.997n 0 70.947n 0 70.997n {vdd} 
+ 72.947n {vdd} 72.997n 0 78.947n 0 78.997n {vdd} 80.947n {vdd} 80.997n 0 86.947n 0 86.997n {vdd} 
+ 88.947n {vdd} 88.997n 0 94.947n 0 94.997n {vdd} 96.947n {vdd} 96.997n 0 102.947n 0 102.997n {vdd} 
+ 104.947n {vdd} 104.997n 0)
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
tran 4p 110.947n 0 4p
set wr_singlescale
set wr_vecnames
wrdata hop.txt v(out_p) v(out_n) v(hop) v(band1) v(band0) v(xdut.div_cw) v(xdut.div_ccw) v(xdut.div_dc) v(xdut.cap_a) v(xdut.cap_b)
.endc
.end
