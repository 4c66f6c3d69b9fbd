cicada-hop datasheet
====================

cicada-hop makes the three Band Group 1 carriers for a UWB ranging front end from a 3960 MHz
quadrature LO and a 1056 MHz clock. The clock is divided to 528 MHz in quadrature, and one
single-sideband mixer adds or subtracts it from the LO. The divider's phase sequence selects the
sideband, and its DC mode leaves the LO itself. A switched MIM bank retunes the mixer's LC load
for each carrier, and a linear CML stage drives the output. Every figure here is from the
transistor-level schematic in ngspice 45; the run that made it is named beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - LOI_P, LOI_N, LOQ_P, LOQ_N
     - in
     - 3960 MHz quadrature LO, Q lagging I by 90 deg; tested as sines of 0.25 V a side about
       1.2 V through 50 ohm
   * - CK_P, CK_N
     - in
     - 1056 MHz clock, 50 % duty; tested as a sine of 0.3 V a side about 1.2 V through 50 ohm
   * - IREF
     - in
     - 100 uA into the pin
   * - BAND1, BAND0
     - in
     - band select, CMOS levels, settled 1 ns before HOP rises
   * - HOP
     - in
     - rising edge loads BAND
   * - RST_N
     - in
     - asynchronous reset to band 2, active low
   * - PH3..PH0, GN3..GN0
     - in
     - static phase and gain trim of the LO, code 8 untrimmed
   * - OUT_P, OUT_N
     - out
     - differential carrier, 100 fF a side

Bands
-----

.. list-table::
   :header-rows: 1

   * - BAND
     - Carrier
     - Divider mode
     - CAP_A
     - CAP_B
   * - 01
     - 3432 MHz
     - counter-clockwise (IF_Q lags IF_I)
     - 1
     - 1
   * - 10, 00 and after reset
     - 3960 MHz
     - DC
     - 1
     - 0
   * - 11
     - 4488 MHz
     - clockwise (IF_Q leads IF_I)
     - 0
     - 0

Trim
----

PH steers LO_I's tail current between its I and -Q pairs and turns LO_I by about 0.53 deg a
code, from -4.2 to +3.7 deg over codes 0 to 15. GN adds tail current to LO_I and moves its
amplitude by about 0.06 dB a code, from -0.51 to +0.42 dB. Both are monotonic. These figures
are from a block testbench of quad_buffer at tt with ideal loads standing in for the mixer; they
have not been repeated in a signoff bench.

Performance
-----------

All rows are from one ``signoff run`` of the schematic (benches bands, hop, divider and trim),
VDD and temperature as in each corner: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C) and ff_cold (1.89 V, -40 C). Mismatch figures are over the fixed draws 1 to 20.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - Output swing, band 1 / 2 / 3 (mVpp)
     - 985 / 1082 / 1173
     - 903 / 1138 / 1168
     - 537 / 820 / 739
     - 1216 / 1110 / 1379
     - at least 400
   * - Tank amplitude, band 1 / 2 / 3 (mVpp differential)
     - 956 / 1111 / 1253
     - 774 / 1033 / 1100
     - 494 / 790 / 728
     - 1186 / 1125 / 1448
     -
   * - Supply power (mW)
     - 30.7
     - 27.0
     - 28.7
     - 32.5
     - at most 42 (tt)
   * - Hop settling, worst of 12 hops (ns)
     - 2.20
     - 2.52
     - 2.96
     - 1.93
     - at most 3
   * - HOP to the last switch line at 50 % (ns)
     - 0.52
     - 0.76
     - 0.72
     - 0.40
     -
   * - Steady period ripple, band 1 / 2 / 3 (%)
     - 0.18 / 0.05 / 0.30
     - 0.14 / 0.02 / 0.37
     - 0.10 / 0.12 / 0.18
     - 0.49 / 0.02 / 0.54
     - budget 0.5
   * - Divider quadrature error sigma, CW / CCW (deg)
     - 0.50 / 0.53
     - 0.53 / 0.54
     - 0.54 / 0.55
     - 0.48 / 0.52
     - at most 0.8
   * - IF third harmonic at the RF port, worst of 20 draws (dBc)
     - -25.8
     - -26.5
     - -27.1
     - -23.9
     - budget -28
   * - Highest other spur, worst of 20 draws (dBc)
     - -34.1
     - -29.3
     - -28.3
     - -26.4
     - at most -26
   * - LO feedthrough, worst of 20 draws (dBc)
     - -34.1
     - -29.3
     - -28.3
     - -35.0
     - -40 (stretch, tt)
   * - Untrimmed image at the output, worst of 20 draws (dBc)
     - -39.2
     - -37.9
     - -36.8
     - -39.6
     -
   * - Third carrier harmonic at the output, worst band (dBc)
     - -38.5
     - -37.4
     - -41.8
     - -33.6
     - at most -26

The spur at ff_cold is the product at 2376 MHz in band 3 (LO less three times
the IF), which comes from the IF's third harmonic. Every spur figure includes the whole 264 MHz
grid up to 13.5 GHz apart from the carrier and the image.

Plots
-----

The plots are made by ``doc/plots.py`` from the tt folders of the bands and hop runs.

.. image:: plots/spectrum.png

Output spectrum of the three bands at tt, each over one 3.788 ns window (bands bench).

.. image:: plots/hops.png

Output and switch lines over the first six hops at tt (hop bench).

Not characterised yet
---------------------

The trimmed image, the model's predictions and its phase-noise estimate, the extracted
layout of the mixer core, and the logic's RTL are not built yet. See the pending list.
