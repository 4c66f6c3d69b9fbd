Design failures
===============

Each entry is a failure met while the first whole circuit was brought up, with its cause and
the fix. Figures come from the schematic at tt unless a corner is named.

Tank tuned 4 to 10 % low
------------------------
The first band bank put the three bands at 3290, 3670 and 4020 MHz (AC impedance of the tank
with the mixer, bank, inductor and output buffer attached). The mixer drains, the buffer's
coupling capacitors and the wire estimates add about 185 fF a side that the first sizing left
out. The fixed MIM was cut from 12 to 10.25 um square and units A and B were scaled from the
measured steps, which gives 3420, 3950 and 4500 MHz.

Mixer tail at 0.2 V
-------------------
With the IF common mode at 1.2 V the RF devices needed 0.9 V of gate-source voltage, body effect
included, and the tails sat at 0.2 V. The divider's selector loads now set the IF common mode
to 1.3 V, which leaves the tails near 0.29 V at tt.

Weak LO commutation
-------------------
quad_buffer gives 0.23 V a side, not the 0.3 V first assumed, because its resistor loads cannot
swing further above a 1.47 V common mode. With 200 ohm between the LO switch sources the pairs
barely commutated and band 1 reached only 384 mVpp at the output. R_LO is now about 100 ohm,
which keeps the LO port degenerated but lets it switch.

Dead output for 15 ns after the supply ramp
-------------------------------------------
quad_buffer and divider built their tails from 50 uA bias lines, which had to charge about
3 pF of mirror gates (divider mirrors at L = 1) and a 0.5 pF decoupling capacitor. Nothing came
out until 14 ns. The bias lines now carry 100 uA, the divider's mirrors use L = 0.5, and the
decoupling capacitor is 0.1 pF, so the output starts about 3 ns after the ramp.

Band 2 took 9 ns to settle
--------------------------
The DC-mode branch of the divider's selector took its gate bias from a high-value resistor
divider with a hold capacitor. Every switch into DC mode dragged that node and it recovered
with a time constant of several ns. The DC pairs now have their gates on VDD, and a pfet parks
the idle DC branch off.

Divider start-up took about 12 ns
---------------------------------
After the supply ramp the Q path carried a DC error that decayed with a time constant of about
1.6 ns. The shaping ladder's lowest pole was at 146 MHz, because its last node also carries the
selector gates (about 40 fF) that the first sizing left out. The ladder was resized with the
real node capacitances (lowest pole about 410 MHz), and the benches wait 6 ns after the ramp
before the first hop.

LO feedthrough -21 dBc under mismatch
-------------------------------------
On the first two mismatch draws at tt the LO came through at -21.4 and -24.3 dBc at the output,
against the -26 dBc spur limit (trim bench). The divider's output offset had a sigma of 13 mV
over 20 draws (divider bench), because the selector had a voltage gain near 3 and amplified its
own offset and the DC error of the limiter and ladder. The selector now has a gain near 1.5,
larger degenerated pairs and a larger input from the resized ladder. Offset sigma fell to about
2.5 mV and the IF amplitude rose from 0.22 to 0.35 V, so the worst LO feedthrough of 20 draws
at tt is now -34 dBc. The price is a higher IF third harmonic (about -26 dBc at tt against the
-28 dBc target) and a slower selector output pole (about 0.38 ns).

Output swing 376 mVpp at ss_hot
-------------------------------
At ss_hot band 1 gave 376 mVpp against the 400 mVpp limit (bands bench at ss_hot). The LO
common mode falls with the supply, and with regular-Vt LO switches the RF devices were left
with 0.18 V of drain-source voltage, so the conversion gain dropped. The LO switches are now
low-Vt devices, which gives the RF devices back 0.09 V, and band 1 reaches 511 mVpp there.

Divider latches starved at ss_hot
---------------------------------
The divider's quadrature error had a sigma of 1.1 deg at ss_hot in clockwise mode (divider
bench, 20 draws), over the 0.8 deg limit. One draw was still settling in its measurement
window. The clock stage's output common mode was 0.62 V at ss_hot, which left the latch tails
at 0.06 V and well short of their current. A smaller common-mode resistor (1.1 instead of
1.8 kohm) puts the clock common mode near 1.2 V at tt, and the same 20 draws at ss_hot give
0.56 and 0.57 deg.

Slow switch lines at ss_hot
---------------------------
With each flop driving its inverter from Q_N, CAP_B rose 0.76 ns after HOP at ss_hot with its
real load. The flops now hold the complement of each line and drive the inverter from Q, and
the band switch lines use inv_8, which gives 0.59 ns. The worst hop at ss_hot went from 2.95
to 2.66 ns.

Hop deck voided by an unsaved vector
------------------------------------
The hop deck read v(vdd) after the operating point, but its .save list did not hold that node,
so ngspice stopped with an error and signoff voided the run. The unused line was removed from
every deck.

Floating bottom plates after a hop
----------------------------------
When CAP_A or CAP_B fell, the off unit's bottom plates were left near -0.15 V by the switch's
channel charge, so the off switch stayed partly on and loaded the tank. Band 2 after a band-1
hop sat 0.55 dB below band 2 held from reset at ss_hot. Each plate now has a small pfet to its
own tank node, gated by the unit's CAP line, which holds the plates at the tank's DC level
whenever the unit is off. The MIMs were retuned for the plates' lower junction capacitance.
