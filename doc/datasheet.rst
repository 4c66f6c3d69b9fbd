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

PERFORMANCE_TABLE

Plots
-----

.. image:: plots/spectrum.png

Output spectrum of the three bands at tt, each over one 3.788 ns window (bands bench).

.. image:: plots/hops.png

Output and switch lines over the first six hops at tt (hop bench).

Not characterised yet
---------------------

The trimmed image, the model's predictions and its phase-noise estimate, the extracted
layout of the mixer core, and the logic's RTL are not built yet. See the pending list.
