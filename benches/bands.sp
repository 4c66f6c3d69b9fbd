* bands: whole circuit from a supply ramp, bands 1, 2 and 3 in turn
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
* It follows XDUT to keep the circuit's mismatch draws first.
IREFSET pref 0 pwl(0 0 2n 100u)
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* band select: band 2 from reset until 16 ns for the start-up figure, then 1, 2 and 3, with
* BAND settled 1 ns before each HOP edge
VRST rst_s 0 pwl(0 0 3n 0 3.05n {vdd})
VB1 band1_s 0 pwl(0 0 23.5n 0 23.55n {vdd})
VB0 band0_s 0 pwl(0 0 15n 0 15.05n {vdd} 23.5n {vdd} 23.55n 0 32n 0 32.05n {vdd})
VHOP hop_s 0 pulse(0 {vdd} 16n 50p 50p 2n 8.5n)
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

.save v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n) v(vdd) i(vdd) v(iref)

.control
set num_threads=1
tran 5p 41.3n 0 5p
set wr_singlescale
set wr_vecnames
wrdata bands.txt v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n) v(vdd) i(vdd) v(iref)
.endc
.end
