* mixer_core: band-1 carrier and image at the tank under exact quadrature LO and IF drive
.include circuit/load_inductor.spice
.include circuit/out_buffer.spice

XDUT lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn tank_p tank_n tail_i tail_q cap_a cap_b 0 mixer_core
XLOAD tank_p tank_n vdd 0 load_inductor
XOUT tank_p tank_n out_p out_n tail_op tail_on vdd 0 out_buffer

VDD vdd 0 {vdd}

* LO, 3960 MHz, Q lags I, through quad_buffer's 390 ohm loads. The sources' swing is set
* for 0.24 V at the pins, so the I and Q gate wiring is seen through the real impedance.
VLOIP lo_ip_s 0 sin(1.47 0.30 3.96g 0 0 90)
VLOIN lo_in_s 0 sin(1.47 -0.30 3.96g 0 0 90)
VLOQP lo_qp_s 0 sin(1.47 0.30 3.96g 0 0 0)
VLOQN lo_qn_s 0 sin(1.47 -0.30 3.96g 0 0 0)
RLOIP lo_ip_s lo_ip 390
RLOIN lo_in_s lo_in 390
RLOQP lo_qp_s lo_qp 390
RLOQN lo_qn_s lo_qn 390

* IF, 528 MHz counter-clockwise (Q lags I), through the divider's 2 kohm selector loads,
* with the sources' swing set for 0.19 V at the pins
VIFIP if_ip_s 0 sin(1.31 0.26 528meg 0 0 90)
VIFIN if_in_s 0 sin(1.31 -0.26 528meg 0 0 90)
VIFQP if_qp_s 0 sin(1.31 0.26 528meg 0 0 0)
VIFQN if_qn_s 0 sin(1.31 -0.26 528meg 0 0 0)
RIFIP if_ip_s if_ip 2k
RIFIN if_in_s if_in 2k
RIFQP if_qp_s if_qp 2k
RIFQN if_qn_s if_qn 2k

* tails as the bias tree sets them
ITAILI tail_i 0 3.5m
ITAILQ tail_q 0 3.5m
ITAILOP tail_op 0 1.75m
ITAILON tail_on 0 1.75m

* band 1: both units switched in
VCAP cap_s 0 {vdd}
RCA cap_s cap_a 100
RCB cap_s cap_b 100

.save v(tank_p) v(tank_n)

.control
set num_threads=1
tran 2p 7.8n 0 2p
set wr_singlescale
set wr_vecnames
wrdata core.txt v(tank_p) v(tank_n)
.endc
.end
