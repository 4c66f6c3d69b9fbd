* load_inductor: lumped differential tank inductor, not drawn

* The kit has no inductor model, so the coil is a lumped L with the series R that gives Q 8 at
* 4 GHz (2*pi*4G*2n/8 = 6.3 ohm) and its own capacitance to the substrate.
.subckt load_inductor TANK_P TANK_N VDD VSS
LP VDD coil_p 2n
RP coil_p TANK_P 6.3
CP TANK_P VSS 25f
LN VDD coil_n 2n
RN coil_n TANK_N 6.3
CN TANK_N VSS 25f
.ends load_inductor
