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

Divider start-up takes about 12 ns
----------------------------------
After the supply ramp the Q path carries a DC error that decays with a time constant of about
1.6 ns. The shaping ladder's lowest pole is at 146 MHz, because its last node also carries four
selector gates (about 40 fF) that the first sizing did not include. The benches now wait 6 ns
after the ramp before the first hop. The ladder is being reworked.

LO feedthrough -21 dBc under mismatch
-------------------------------------
On the first two mismatch draws at tt the LO came through at -21.4 and -24.3 dBc at the output,
against the -26 dBc spur limit (trim bench). The divider's output offset has a sigma of 13 mV
over 20 draws (divider bench), because the selector has a voltage gain near 3 and amplifies
its own offset and the DC error of the limiter and ladder. The RF pair of the mixer adds about
2 mV. The selector is being reworked for gain near 1 with a larger input signal. This row is on
the pending list.

Output swing 362 mVpp at ss_cold
--------------------------------
At ss_cold the MIM is high, so the tank sits about 6 % below band 1 and the band 1 output falls
to 362 mVpp against the 400 mVpp limit (bands bench at ss_cold). The swing row is on the pending
list until the IF amplitude is raised.

Hop deck voided by an unsaved vector
------------------------------------
The hop deck read v(vdd) after the operating point, but its .save list did not hold that node,
so ngspice stopped with an error and signoff voided the run. The unused line was removed from
every deck.
