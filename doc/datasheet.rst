cicada-hop datasheet
====================

cicada-hop makes the three Band Group 1 carriers for a UWB ranging front end from a 3960 MHz
quadrature LO and a 1056 MHz clock. The clock is divided to 528 MHz in quadrature, and one
single-sideband mixer adds or subtracts it from the LO. The divider's phase sequence selects the
sideband, and its DC mode leaves the LO itself. A switched MIM bank retunes the mixer's LC load
for each carrier, and a linear CML stage drives the output. Every figure here is from ngspice 45
with mixer_core simulated from its C-only extraction and the other blocks from their
schematics, unless a line says otherwise.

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
     - rising edge loads BAND, and HOP must stay high for at least 2 ns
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

PH steers LO_I's tail current between its I and -Q pairs, and GN adds tail current to LO_I.
Measured through the mixer (model bench, nominal), one PH code turns the LO path by 0.51 deg
and one GN code moves its gain by 0.041 dB (tt), with code 8 untrimmed, so the range is about
+/-4 deg and +/-0.3 dB. Both are monotonic. One code serves bands 1 and 3, because the trim acts
on the LO, which both bands share. An IF error shared by both divider sequences enters the two
bands with opposite signs, so no code removes it.

The code is chosen by the error model, ``cicada/model.py``, from three short block decks of the
part's own draw. It tries all 256 (PH, GN) pairs and keeps the one that gives the lower worse
band. A start-up calibration search for the codes is later work.

Error and noise model
---------------------

The model predicts each band's image with the sideband-rejection equation (Lee, "A 3-to-8-GHz
Fast-Hopping Frequency Synthesizer in 0.18-um CMOS Technology", Section III-A, equation (10)).
Its gain error is the LO path's plus the IF's, and its phase error is the LO path's plus the
IF's in band 1 and less it in band 3. The image then goes through the tank and out_buffer. The
decks keep the top's instance order, so draw k is the same devices as in the whole circuit.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - What the model takes from it
   * - ``model_if``
     - bias_tree, mixer_core, quad_buffer, divider and the inductor, LO held, the divider
       hopping as the trim bench does for the same draw
     - IF gain and phase error at the RF port in each sequence, over the trim bench's windows;
       IF harmonics and offsets; IF amplitude and common mode
   * - ``model_lo``
     - bias_tree, mixer_core and quad_buffer, tank held at VDD, LO running
     - each trim bit's step at a DC IF, and each cell's output at both sidebands per volt of
       an exact 528 MHz IF on its own port; LO feedthrough; LO port error
   * - ``model_tank``
     - the prefix through out_buffer, AC and .noise
     - tank and out_buffer response at each band's bank setting; output noise density
       100 MHz either side of each carrier with the LO frozen at 0 and 45 deg

The spur prediction covers the LO, the IF's second to fifth harmonics and the LO's third
harmonic, each through the tank and out_buffer. The phase-noise floor is an estimate: ngspice has
no periodic noise analysis, so the switching mixer's noise is taken as the mean of two frozen LO
phases. A model run takes about 19 s of CPU.

The model's known limit is the RF port. On many draws trimmed below about -52 dBc the transistor
image depends on the cells' own kickback near twice the LO, developed across the divider's
output impedance while the tank swings, which the block decks do not carry (design failures,
Model against transistors).

Logic
-----

hop_logic (``rtl/hop_logic.sv``, and ``circuit/hop_logic.spice`` at transistor level) decodes BAND
and registers the five switch lines on the rising edge of HOP. RST_N clears the registers at
once to band 2. In the RTL, DIV_DC and CAP_A are held as their complements so that every
register is a clear flop. The flow script takes it through the stock OpenROAD flow on sky130hd with a 3 ns
HOP period, BAND settled 1 ns before HOP, a 0.75 ns budget from HOP to each switch line into
the switch gates' load and a 5 % derate.

At transistor level the lines that reset low (DIV_CW, DIV_CCW, CAP_B) are held as complements
in set flops (sky130_fd_sc_hd__dfstp_1). At the slow corners these need more clock-high time
than a short strobe gives, and a short HOP pulse can leave them high, which selects both
divider sequences at once (design failures, HOP pulse and the cells' netlists). HOP's shortest
high time in the Pins table is the hop bench's pulse.

Performance
-----------

All rows are from the ``signoff run`` inside the clean-clone ``.ci/run`` of commit 976ade1
(benches bands, hop, divider, model, trim, headroom, logic and flow), VDD and temperature as in
each corner: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, -40 C). Mismatch figures are over the fixed draws 1 to 20. The divider bench loads the
divider with the extracted core. Rows marked model come from the error model's block decks,
the others from the transistors of the whole circuit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - Output swing, band 1 / 2 / 3 (mVpp)
     - 788 / 1038 / 1267
     - 620 / 1087 / 1023
     - 421 / 495 / 709
     - 938 / 1177 / 1414
     - at least 400
   * - Tank amplitude, band 1 / 2 / 3 (mVpp differential)
     - 913 / 1199 / 1476
     - 591 / 1049 / 983
     - 440 / 521 / 756
     - 1247 / 1554 / 1900
     - spread at most 1.5 dB (own row)
   * - Supply power (mW)
     - 39.23
     - 29.37
     - 35.05
     - 41.86
     - at most 42 (tt)
   * - Start-up, band 2 within 0.1 dB of its level (ns)
     - 9.93
     - 9.08
     - 11.38
     - 8.39
     - at most 8 (own row)
   * - Hop settling, worst of 6 hops, nominal (ns) [#cells]_
     - 2.56
     - 3.04
     - 3.04
     - 2.28
     - at most 3
   * - Hop settling, worst of the 20 draws (ns) [#cells]_
     - 2.76
     - 3.39
     - 3.40
     - 2.78
     - at most 3 (own row)
   * - HOP to the last switch line at 50 % (ns) [#cells]_
     - 0.52
     - 0.76
     - 0.73
     - 0.40
     - 
   * - Steady period ripple, band 1 / 2 / 3 (%)
     - 0.12 / 0.05 / 0.36
     - 0.24 / 0.01 / 0.55
     - 0.34 / 0.03 / 0.25
     - 0.74 / 0.01 / 0.64
     - at most 0.5 (own row)
   * - Divider quadrature error sigma, CW / CCW (deg)
     - 0.43 / 0.44
     - 0.46 / 0.47
     - 0.45 / 0.47
     - 0.42 / 0.42
     - at most 0.8
   * - IF amplitude at the RF port over the 20 draws (mV)
     - 202 to 263
     - 146 to 215
     - 154 to 188
     - 237 to 335
     - 
   * - IF third harmonic at the RF port, worst of 20 draws (dBc)
     - -33.6
     - -36.9
     - -39.9
     - -27.9
     - at most -28 (own row)
   * - Highest other spur, worst of 20 draws (dBc)
     - -35.8
     - -28.7
     - -28.0
     - -31.2
     - at most -26
   * - LO feedthrough, worst of 20 draws (dBc)
     - -35.8
     - -28.7
     - -28.0
     - -35.4
     - -40 (stretch, tt)
   * - Image before trim, worst band, worst of 20 draws, model (dBc)
     - -46.3
     - -44.2
     - -44.6
     - -42.1
     - at most -38
   * - Image after the model's code, worst band, worst of 20 draws (dBc)
     - -51.4
     - -48.7
     - -47.2
     - -48.7
     - at most -42 (tt)
   * - Image before / after trim, median of 20 draws (dBc)
     - -53.7 / -60.6
     - -52.1 / -57.1
     - -52.5 / -57.1
     - -49.4 / -57.3
     - 
   * - Model against transistors, worse band, worst of 20 draws (dB)
     - 8.26
     - 14.35
     - 12.80
     - 4.91
     - at most 3
   * - Draws over 3 dB / median gap (dB)
     - 6 / 1.89
     - 8 / 2.17
     - 6 / 1.53
     - 10 / 2.43
     - 
   * - Model's vector error, median of 20 draws (deg)
     - 0.078
     - 0.122
     - 0.091
     - 0.082
     - 0.03 budget
   * - Chosen codes over the 20 draws, PH / GN
     - 7 to 9 / 5 to 11
     - 7 to 9 / 3 to 12
     - 7 to 9 / 4 to 12
     - 7 to 9 / 6 to 10
     - 
   * - PH / GN step through the mixer, median (deg / dB)
     - 0.51 / 0.043
     - 0.53 / 0.035
     - 0.41 / 0.039
     - 0.71 / 0.037
     - 
   * - Worst spur predicted by the model, worst of 20 draws (dBc)
     - -33.3
     - -27.8
     - -28.5
     - -30.8
     - 
   * - Phase-noise floor at 100 MHz offset, band 1 / 3, median, estimate (dBc/Hz)
     - -152.4 / -153.3
     - -152.1 / -153.8
     - -148.5 / -150.1
     - -154.0 / -154.8
     - 
   * - Third carrier harmonic at the output, worst band (dBc)
     - -46.5
     - -50.9
     - -44.0
     - -37.3
     - at most -26 (own row)
   * - Largest rise of a line from TANK to OUT (dB)
     - 0.27
     - 0.91
     - 0.10
     - 15.31
     - at most 1 (own row)
   * - Mixer Vds - Vdsat, lowest instant (V)
     - 0.136
     - 0.151
     - 0.082
     - 0.147
     - at least 0.05 (own row)
   * - VDD less the IREF pin voltage (V)
     - 0.997
     - 0.864
     - 0.906
     - 1.083
     - at least 0.35 (own row)

.. [#cells] hop_logic's standard cells are simulated from the kit's netlists, which carry no
   junction areas and no wiring. These understate the logic's delay, and so the hop, at the
   slow corners.

The worst spur at the slow corners is the LO itself, which comes through the divider selector's
offset. At ff_cold the worst line in band 1 is the product at 5544 MHz (LO plus three times the
IF), and in band 3 the output stage's own third harmonic. Every spur figure includes the whole
264 MHz grid up to 13.5 GHz apart from the carrier and the image.

The model's yield at tt (stretch row) is 200 of 200 draws predicted below -45 dBc after trim,
the worst at -45.9 dBc. mixer_core on its own (core bench, exact quadrature drive through
390 ohm LO and 2 kohm IF sources, band 1, ``signoff run signoff/mixer_core.toml`` in the same CI
run) gives an image of -87.3 dBc at tt, -87.9 dBc at ss_cold, -86.3 dBc at ss_hot and
-91.8 dBc at ff_cold.

hop_logic (logic and flow benches, same run) passes its self-checking testbench (219 checks, no
failure, the same on the routed gate-level netlist) and its reset test (504 samples, no X or Z
on an output). Routed by the stock flow, it has no routing or antenna violation. Its hold slack
is +0.221, +0.212 and +0.079 ns at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95. Its setup
slack against the 0.75 ns budget is -0.592, -0.732 and +0.258 ns there. The kit's slow views
are at 1.60 V, below the IP's 1.71 V, and the hop bench's line delays at 1.71 V come from cell
netlists without junction areas or wiring, so neither bounds the line delay at the IP's supply.

Plots
-----

The plots are made by ``doc/plots.py`` (``make plots``) from the folders of one sign-off run.

.. image:: plots/spectrum.png

Output spectrum of the three bands at tt, each over one 3.788 ns window (bands bench, same run).

.. image:: plots/hops.png

Output and switch lines over the six hops at tt (hop bench, same run).

.. image:: plots/images.png

Worse band's image on each draw before trim (model) and after the model's code (transistors),
with the -38 and -42 dBc limits (model and trim benches, same run).

.. image:: plots/mixer_core.png

mixer_core as drawn by ``layout/mixer_core.py``.
