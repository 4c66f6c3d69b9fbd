Design failures
===============

Each entry is a failure met on the way, with its cause and the fix. Figures come from the
schematic at tt unless a corner is named or the drawn core is said to be extracted.

First circuit
-------------

Tank tuned 4 to 10 % low
~~~~~~~~~~~~~~~~~~~~~~~~
The first band bank put the three bands at 3290, 3670 and 4020 MHz (AC impedance of the tank
with the mixer, bank, inductor and output buffer attached). The mixer drains, the buffer's
coupling capacitors and the wire estimates add about 185 fF a side that the first sizing left
out. The fixed MIM was cut from 12 to 10.25 um square and units A and B were scaled from the
measured steps, which gives 3420, 3950 and 4500 MHz.

Mixer tail at 0.2 V
~~~~~~~~~~~~~~~~~~~
With the IF common mode at 1.2 V the RF devices needed 0.9 V of gate-source voltage, body effect
included, and the tails sat at 0.2 V. The divider's selector loads now set the IF common mode
to 1.3 V, which leaves the tails near 0.29 V at tt.

Weak LO commutation
~~~~~~~~~~~~~~~~~~~
quad_buffer gives 0.23 V a side, not the 0.3 V first assumed, because its resistor loads cannot
swing further above a 1.47 V common mode. With 200 ohm between the LO switch sources the pairs
barely commutated and band 1 reached only 384 mVpp at the output. R_LO is now about 100 ohm,
which keeps the LO port degenerated but lets it switch.

Dead output for 15 ns after the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
quad_buffer and divider built their tails from 50 uA bias lines, which had to charge about
3 pF of mirror gates (divider mirrors at L = 1) and a 0.5 pF decoupling capacitor. Nothing came
out until 14 ns. The bias lines now carry 100 uA, the divider's mirrors use L = 0.5, and the
decoupling capacitor is 0.1 pF, so the output starts about 3 ns after the ramp.

Band 2 took 9 ns to settle
~~~~~~~~~~~~~~~~~~~~~~~~~~
The DC-mode branch of the divider's selector took its gate bias from a high-value resistor
divider with a hold capacitor. Every switch into DC mode dragged that node and it recovered
with a time constant of several ns. The DC pairs now have their gates on VDD, and a pfet parks
the idle DC branch off.

Divider start-up took about 12 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
After the supply ramp the Q path carried a DC error that decayed with a time constant of about
1.6 ns. The shaping ladder's lowest pole was at 146 MHz, because its last node also carries the
selector gates (about 40 fF) that the first sizing left out. The ladder was resized with the
real node capacitances (lowest pole about 410 MHz), and the benches wait 6 ns after the ramp
before the first hop.

LO feedthrough -21 dBc under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the first two mismatch draws at tt the LO came through at -21.4 and -24.3 dBc at the output,
against the -26 dBc spur limit (trim bench). The divider's output offset had a sigma of 13 mV
over 20 draws (divider bench), because the selector had a voltage gain near 3 and amplified its
own offset and the DC error of the limiter and ladder. The selector now has a gain near 1.5,
larger degenerated pairs and a larger input from the resized ladder. Offset sigma fell to about
2.5 mV and the IF amplitude rose from 0.22 to 0.35 V, so the worst LO feedthrough of 20 draws
at tt is now -34 dBc. The price is a higher IF third harmonic (about -26 dBc at tt against the
-28 dBc target) and a slower selector output pole (about 0.38 ns).

Output swing 376 mVpp at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_hot band 1 gave 376 mVpp against the 400 mVpp limit (bands bench at ss_hot). The LO
common mode falls with the supply, and with regular-Vt LO switches the RF devices were left
with 0.18 V of drain-source voltage, so the conversion gain dropped. The LO switches are now
low-Vt devices, which gives the RF devices back 0.09 V, and band 1 reaches 511 mVpp there.

Divider latches starved at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The divider's quadrature error had a sigma of 1.1 deg at ss_hot in clockwise mode (divider
bench, 20 draws), over the 0.8 deg limit. One draw was still settling in its measurement
window. The clock stage's output common mode was 0.62 V at ss_hot, which left the latch tails
at 0.06 V and well short of their current. A smaller common-mode resistor (1.1 instead of
1.8 kohm) puts the clock common mode near 1.2 V at tt, and the same 20 draws at ss_hot give
0.56 and 0.57 deg.

Slow switch lines at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With each flop driving its inverter from Q_N, CAP_B rose 0.76 ns after HOP at ss_hot with its
real load (hop bench, the kit's cell netlists without junction areas or wiring). The flops now
hold the complement of each line and drive the inverter from Q, and the band switch lines use
inv_8, which gives 0.59 ns. The worst hop at ss_hot went from 2.95 to 2.66 ns.

Hop deck voided by an unsaved vector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The hop deck read v(vdd) after the operating point, but its .save list did not hold that node,
so ngspice stopped with an error and signoff voided the run. The unused line was removed from
every deck.

Corners, mismatch and the drawn core
------------------------------------

Copies made with m shared one mismatch draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every ``m=N`` instance (the 140-unit mixer tails, the bias mirrors and the quad_buffer trim
units) drew one unit's mismatch for all N copies, because the kit divides each mismatch term by
sqrt(l*w*mult) and ``m`` does not set ``mult``. Each now carries ``mult=N`` as well. On the first
circuit at tt over the 20 draws (divider and trim benches, same commit with and without
``mult``), the divider's quadrature sigma moved from 0.502 to 0.499 deg (clockwise) and from
0.530 to 0.527 deg (counter-clockwise), the IF amplitude's spread fell from 22.6 to 12.2 mV
sigma, and draw 18's untrimmed image at the output went from -39.2 to -44.7 dBc in band 1 and
from -41.8 to -48.5 dBc in band 3. The worst untrimmed image of the 20 draws moved from -39.2
to -42.6 dBc.

The IREF source starved the bias tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With IREF fed from VDD through a pfet mirror, as a real reference would be, nothing came out:
the stacked reference diodes needed 1.63 V at tt, which left the bench mirror in triode, and
100 uA had to charge about 10 pF of mirror gates on ``nref`` (about 70 ns). IREF now sinks into
one diode (about 0.8 V at the pin, 0.86 V or more below VDD at every corner), the mixer tail
line has its own 1 mA diode fed through a pfet mirror, and native followers pre-charge the
tail line and the quad_buffer and divider bias pins from replica levels.

Output buffer bias relaxed for 5 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
out_buffer's gates were kicked to 1.74 V by the supply ramp and relaxed through 20 kOhm into
200 fF. The gate bias is now a compensated divider from the tank (the coupling MIM and the two
resistors share one ratio), so the gates sit at their bias as soon as the ramp ends.

RF halves in triode at the IF peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the first circuit at ss_hot (headroom bench) the RF halves' Vds - Vdsat fell to -0.12 V at
the IF peak (-0.08 V averaged over the LO cycle). At the peak one half carries about 1.6 mA and
its Vdsat rose to 0.23 V, while its source follows the gate up. Halving R_LO gained only
12 mV, so the drop across R_LO was not the cause. The RF halves went from W=32 to W=48 and the LO
switches from W=24 to W=36, R_RF from about 52 to 36 Ohm (its drop only sets the tail's
compliance), and the IF common mode came down from 1.30 to 1.08 V at tt. The lowest margin over
both sequences is now 0.11 V at ss_hot. LO switches of W=48 gave 20 mV more but cost 1 dB of LO
swing from quad_buffer.

More tail current lowered band 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A band-1 boost of 35 % more mixer tail current, switched with CAP_B, lowered band 1 at ss_hot
from 537 to 436 mVpp at the tank and the swing row to 378 mVpp. With R_LO between the switch
sources the LO pairs are degenerated, so a larger tail current is commutated less fully. The
tails at 2.6 mA gave 0.4 dB more swing than at 3.5 mA. The boost was removed, and band 3 is
brought down to band 1 by a switched load in band_bank instead.

Extracted core coupled I into Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the first drawn core in every bench, the image at tt with no mismatch was -47.0 dBc in
band 1 and -50.7 dBc in band 3, against -75 and -88 dBc on the schematic, and the divider bench
read +0.61 and -0.54 deg of quadrature error at the IF pins. IF_IN coupled 4.5 fF to IF_QP, and
the core's I and Q nets are driven through 390 Ohm (LO) and about 2 kOhm (IF), so a few fF is a
few tenths of a degree. The core's own row now drives it through those impedances.

Tank 5 to 9 % low on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn core put about 82 fF of wiring on each tank node against a 30 fF estimate, and the
wider LO switches added their drains, so the tank peaked 4.8 to 9.0 % low at tt. The MIM units
were resized on the extraction, and the tank and tail wire estimates left the schematic.

Offset from the DC pairs in the running modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The divider showed 2 to 5 mV of offset at the RF port with no mismatch. The DC-mode pairs had
their gates on VDD and conducted from the parked source node into the IF pins in their 5:3
ratio in the clockwise and counter-clockwise modes. Their gates now follow DIV_DC.

Shaping stage clipped at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The buffered filter stage of the divider clipped at ff_cold and gave back the third harmonic
(HD3 -27.4 dBc against -35 dBc at tt). More degeneration fixed it but cut the IF amplitude to
138 mV at ss_hot and band 1's output to 249 mVpp there, below the swing row, so that version was
not taken.

Floating bottom plates
~~~~~~~~~~~~~~~~~~~~~~
After a hop out of band 1, unit B's bottom plates were left near -0.15 V by the switch's channel
charge, the off switch loaded the tank, and band 2 after the hop sat 0.55 dB below band 2 held
from reset at ss_hot (plates saved in a variant of the bands deck: 1.455 V held against
-0.12 V after the hop). Each plate now has a pfet to its own tank node, on while its unit is off, and the MIMs were
retuned for the plates' lower junction capacitance.

Headroom bench read the extracted devices backwards
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the extracted core the headroom bench printed margins near -1.3 V, because Magic may name a
device's drain and source either way round and ngspice then reports a negative Vds. The bench
now takes the magnitude of Vds.

Trim run cut short by its own stop time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first trim run with hops failed its last window by 40 fs: the stop time was written with
four decimals of a nanosecond and the last segment ended exactly there. The run now goes
0.1 ns past the last segment.

A band-1 boost of the tail current, then a band-3 load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
To bring the bands within 1.5 dB, band 3's tank Q was lowered by a switched load in band_bank
(a pfet on CAP_A between two res_high_po across the tank), which put band 3 within 0.3 dB of
band 1 at tt. It also let the IF third-harmonic product at 2376 MHz through: band 3's steady
period ripple reached 1.04 % at ff_cold and the hop into band 3 took 6.27 ns there (hop bench).
With the load taken out of the extracted netlist the same hop took 1.82 ns, so the load was
removed and the band balance row stays open.

Hops into band 2 took 4.3 ns at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once the divider's DC pairs had their gates on DIV_DC, the inv_2 that drives DIV_DC also had to
charge those gates (about 200 fF with the other switches), and the hops from bands 1 and 3 into
band 2 took 4.36 and 4.29 ns at ss_hot. The divider's three mode lines are now driven by inv_8,
which gave 2.08 and 3.03 ns. Stronger flops (the _2 cells) took 60 ps off the logic delay but
left the settling unchanged, so they were not used.

Bias lines of quad_buffer and the divider came up late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 100 uA into about 1.5 pF of mirror gates, IB_DIV reached its final level 9 ns after the
supply ramp at ss_hot, and the pfet diode line that feeds it took a further 2 ns, so the divider
started late and left its coupling capacitors charged. The pfet diode now carries 400 uA, the
divider's pin 450 uA and quad_buffer's 550 uA into diodes four times wider (quad_buffer's tails
run 22 % higher for LO swing). IB_DIV now settles by about 5 ns at ss_hot. The band-2 start-up
figure still misses at ss_hot. The divider's AC-coupled selector was first taken for the slow
part, but band 2 runs with the selector pairs off, and the note on the pre-charge followers
below finds the IF common mode settling last. The whole-circuit
benches hold band 2 until 16 ns before the first hop, and the trim bench starts from the
operating point at full supply.

mixer_core drawn common-centroid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The core's own row (image under exact quadrature drive through 390 Ohm LO and 2 kOhm IF
sources, at most -90 dBc) was met by a core split into an I half and a Q half drawn as mirror
images (-101.6 dBc worst), but that puts the I and Q centroids about 30 um apart. Four
common-centroid arrangements were drawn and extracted:

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Core row, worst corner
     - Why
   * - I and Q units interleaved in one row, I tracks below Q tracks
     - -48.7 dBc
     - Only I stubs crossed Q tracks, so LO_I carried 18.5 fF against 17.3 fF on LO_Q.
   * - One row mirrored with I and Q exchanged, twisted crossover at the axis
     - -84.4 dBc
     - About 0.05 fF of like-sign I-Q coupling stayed at the crossover and between neighbours.
   * - Cross-coupled quad with a shielded crossing band
     - -91.2 dBc
     - Met the row, but put 49 fF on each IF pin and 52 to 57 fF on each LO pin, which took
       band 1's output at ss_hot to 320 mVpp, below the 400 mVpp swing row.
   * - I-Q-Q-I half-cores with full-width stacked tracks (kept)
     - -84.2 dBc
     - A stacked I track faces a different row beyond its shields than its Q partner.

The I-Q-Q-I core is kept because it is common-centroid for every device and leaves the pins at
about 21 fF. Its -84.2 dBc is 40 dB below the trimmed image that the specification asks, but
it misses the project's own -90 dBc limit, which stays as it is, on the pending list.

The trim bench measured before the divider settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Started from the operating point at full supply with its first hop at 8 ns, the trim bench
reported the LO at -21.2 dBc in the first band's window on draw 9 at ss_hot, and 21 of its 80
runs missed the spur margin. The divider's coupling capacitors start with the latches' static
state on them and let go with a time constant near 3 ns. With the first hop at 14 ns the same
corner gives -41.7 dBc with no mismatch.

Sign-off over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the extracted core in every bench, the whole sign-off took 41.6 minutes on 8 cores, over
the 35 minutes allowed, and most of it was the 80 trim runs. The trim bench now starts from the
operating point, the divider deck steps at 8 ps and the whole-circuit decks at 5 ps. Each step
was compared with the finer one: the divider's phase error moved by 0.002 deg and its offsets by
0.04 mV at 8 ps against 4 ps; the trim bench's spurs by 0.1 dB and its hop times by 1 ps at 5 ps
against 4 ps; and 4 ps had matched 2 ps within 0.1 dB on the bands bench.
That run still took 36.7 minutes in CI (2007 s for the sign-off of cicada_hop alone), so the
trim bench now steps at 7 ps. On draws 1 to 8 at ff_cold its spurs came out 0.08 to 0.10 dB
lower than at 5 ps and its hop times within 1 ps, for 20 % less CPU. At ss_hot the worst draw
(11) gave -26.93 dBc at 7 ps against -27.11 dBc at 5 ps in the earlier CI run of the same
circuit, 0.18 dB higher. The whole ``.ci/run`` of
the commit with this step then took 14.2 minutes in a clean clone on this machine (8 cores),
of which 12.5 minutes went to cicada_hop's benches and 1.3 minutes to its fault.


Band 3 brought down by the selector's gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A third try at the band balance lowered band 3's IF instead of its tank. The clockwise selector
pairs (band 3) were split 0.8 to 0.2 with the small part crossed, which gives 0.6 of the gain at
the same tail current, so the IF common mode does not move at a hop. More degeneration was not
used, because the selector tail is already in triode at ss_hot and twice the resistance moved
the common mode by 0.1 V. The DC pairs became low-Vt, because the regular-Vt pair saturated only
at ss_cold and put band 2 5 dB above band 1 there. The spread came to 1.34, 2.08, 0.75 and
1.62 dB at tt, ss_cold, ss_hot and ff_cold (bands bench). But the selector's offset did not
fall with its gain, so band 3's LO feedthrough rose by the 4 dB that its carrier fell: on the
20 draws at ss_hot (trim bench) the worst spur went to -23.4 dBc, over the specification's
-26 dBc, and the worst hop to 5.1 ns. The change was not taken. Band balance needs the divider's
offset at the RF port brought down first, or a tank whose loss does not rise with frequency.

Hops under mismatch
~~~~~~~~~~~~~~~~~~~
On the 20 draws (trim bench) the hops miss 3 ns in two ways. At ff_cold band 1's steady period
ripple reaches about 1 % on some draws (draw 7 has cycles at -1.10 % and +0.82 % 6 ns after the
hop), so the last unsettled cycle comes late in the segment. The ripple is the 5544 MHz product
(LO plus three times the IF), -32 to -35 dBc at the output. At ff_cold the IF is 282 mV against
171 mV at ss_hot (divider bench), and the RF halves switch it almost fully, so most of that
product is made in the mixer and not in the divider's shaping. At ss_hot the nominal hop is
already 3.03 ns, and the first hop after the operating point took 3.80 ns on draw 11 with the
first hop at 14 ns against 2.75 ns with it at 20 ns, so the start-up drift is still in it.

LO feedthrough through the selector's offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The worst spur at ss_hot is the LO itself, -26.9 dBc in band 3 on draw 11 (trim bench, first
hop at 14 ns) and -27.4 dBc with the first hop at 20 ns, so it is steady and not left over from
start-up. Each mode has its own selector pairs, so a draw can be clean in band 1 (-43.4 dBc) and
not in band 3. The offset at the RF port is the pair's offset times the selector's gain, while
the IF is smallest at ss_hot, so the ratio is worst there. It holds the specification's -26 dBc
but not the project's -29 dBc margin.

Pre-charge followers that never let go
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A third try at the start-up row looked for the node that settles last. In band 2 the divider
runs in DC mode with its selector pairs off, so the selector's gate bias plays no part. The last
node is the IF common mode, about 1 ns behind the selector tail current, and that current waited
for IB_DIV, which came up 2 to 3 ns after IREF. The native followers that pre-charge the bias
lines took their reference from the pfet diode through 25 to 50 uA, so they rose after the lines
did, and they never shut off: in probe decks at tt and ss_hot they carried about 30 % of the
mixer tail line, and almost nothing at the cold corners.

Each large line was given a sensor and a resistor that drive its follower during the ramp, and
a detector on the pfet mirrors that turns the followers off once IREF has arrived, with the
mirrors widened to keep the tt levels. Start-up came to 7.14 ns at tt, 6.29 ns at ff_cold,
8.29 ns at ss_cold and 9.48 ns at ss_hot (bands bench). With the bias lines replaced by ideal
sources that follow IREF, ss_hot still took 8.6 ns, because the bench's own IREF ramp settles to
1 % only by 4 to 4.5 ns. The cold corners now ran at the tt currents instead of the lower ones
that the leak had left them: ff_cold power rose from 41.9 to 44.2 mW, out_added at ss_cold from
0.91 to 2.32 dB, and the divider's lowest tail voltage at ss_cold fell from 0.18 to 0.14 V. The
change also moves every later mismatch draw, and it was not taken into this sign-off. The
followers' leak stays in the circuit, so the mixer tail current at tt and ss_hot is set partly
by them and not by IREF alone.

Hop settling at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The locked hop row misses by 38 ps. In the hop bench at ss_hot four of the six hops end
between 3.022 and 3.035 ns, and at ss_cold the hop from band 2 to band 1 ends at 3.038 ns. About
0.6 to 0.76 ns of it is logic and switch-line delay, as the kit's cell netlists give it without
junction areas or wiring (see HOP pulse and the cells' netlists below). Three levers were
tried. inv_8 drivers on the band switch lines took the worst hop at ss_hot from 2.95 to
2.66 ns on the first circuit, inv_8 drivers on the divider's mode lines brought the hops into
band 2 from 4.3 to 3.0 ns, and
the stronger _2 flops took 60 ps off the logic delay but left the settling as it was. The hop
bench at ss_hot got 0.2 ns slower with the lower selector gain in band 3's mode (see the band
balance note above). The row stays on the pending list with 3.038 ns.

Model, trim and logic
---------------------

Command benches outside the kit's compatibility mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The trim and headroom benches wrote their own ``.spiceinit`` into the run folder. ngspice reads
that file instead of the start-up file that signoff points it to, so these runs had no
``ngbehavior=hsa``. Rerun that way, the divider deck of draw 1 at tt gave -0.034 deg of
quadrature error where signoff's run of the same deck gave 0.065 deg, so the mismatch draws or
the model cards differ between the two modes. Every trim and headroom figure of the sign-off of
commit 03870e8 came from that mode. The command benches now write no ``.spiceinit`` and stop
when a log says that no compatibility mode was selected.

The image moved with the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The trim bench's window starts 4.5 ns after a hop, while the LO feedthrough is still drifting two
264 MHz bins from the image. Read through a rectangular window, band 3's image on draw 1 at tt
went from -53.2 to -63.0 dBc as the window slid in 0.25 ns steps. Through a Hann window it stays
between -56.0 and -57.7 dBc, and a coherent tone reads the same either way. The image is now
read through a Hann window. The spurs and the LO feedthrough are still read through the
rectangular window, as when their rows were first met. The same change moved mixer_core's own
row, whose window also follows a start from the operating point: at ff_cold it read -84.17 dBc
through the rectangular window and reads -91.82 dBc now, while ss_hot, at -86.31 dBc, is now
its worst corner.

The LO deck left GN at 0
~~~~~~~~~~~~~~~~~~~~~~~~
In the first cut of the model's LO deck the trim pins stayed at the last trim segment's code,
GN = 0, through the 528 MHz segments. The I cell then ran 0.42 dB hot and the model put both
images near -41 dBc. The deck now returns to (8, 8) before those segments.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~
The locked row holds the model within 3 dB of the transistors on every draw at every corner. It
is missed after the four attempts below.

The first model took the LO path through the mixer at a DC IF, one cell at a time, and the IF
from a divider deck that ran clockwise from the start and counter-clockwise from 20.3 ns. On
draws 1 to 4 at tt it agreed within 0.07 to 8.48 dB. Its IF windows were not in the state of the
trim bench's windows: at ss_hot the IF phase was still moving by 0.39 deg between 12.4 and
16.2 ns.

The second model makes the IF deck follow the trim bench's hops for the same draw and measures
it in the same windows. It measures the LO path with an exact 528 MHz IF on one cell at a time,
each cell divided by its own port voltage, so the RF side's errors are in it and each sideband
gets its own (the two differed by 0.07 deg on draw 1 at tt). The trim bits are still stepped at
a DC IF, which is fast to settle. Agreement on draws 1 to 4 at tt came to 0.06 to 13.1 dB. The
large misses were in the first band after the start, where the image read through a
rectangular window moved by 5 dB from one window position to the next.

The third model is the second with the image read through a Hann window. Agreement was 1.0 to
6.1 dB at tt and 1.6 to 5.2 dB at ss_hot on draws 1 to 4, and 1.2 to 7.1 dB at ff_cold and 0.4
to 5.7 dB at ss_cold on draws 1 to 3. Every miss is on a draw trimmed below about -59 dBc,
where the model's image is a few tenths of a degree of vector error.

In a sign-off run with the third model (stopped after its trim runs), 12 of the 20 draws at
ff_cold missed, draw 14 by 21.1 dB: the model chose (8, 12) and promised -70.2 dBc in band 1, and the transistors gave
-49.1 dBc. At ff_cold the IF is 306 mV at the RF port and the RF pairs compress, so a 0.16 dB
difference between the I and Q ports reaches the mixer's output much reduced. The LO deck drove
both cells at the mean amplitude and scaled each cell's output linearly with its port voltage,
so the model saw the whole 0.16 dB and trimmed against it with GN. The fourth model drives each
cell at its own port's amplitude from the IF deck. On that draw it now gives -48.95 and
-51.81 dBc at (8, 12) against the transistors' -49.06 and -53.65 dBc, and it chooses (8, 9).
In the CI run of commit 976ade1 the fourth model agrees within 3 dB on 50 of the 80 draws. The
worst gaps are 8.26 dB at tt, 14.35 dB at ss_cold, 12.80 dB at ss_hot and 4.91 dB at ff_cold,
all on draws trimmed to between -52 and -70 dBc, and the median vector error is 0.08 to 0.12 deg
against the 0.03 deg budget.

Draw 4 at ss_hot at code (8, 6) was taken apart with probe decks (not kept), with the third
model. The model gives
-57.1 and -60.5 dBc in bands 1 and 3, the whole circuit -67.1 and -65.7 dBc.

* quad_buffer and the core with the tank held at VDD, driven by an exact IF that has the whole
  circuit's measured IF errors, give -48.6 dBc at the mixer against the model's -48.0 dBc, so
  the model adds its parts correctly.
* The same with the real tank gives -58.2 dBc at the tank, against the model's -57.0 dBc.
* The real divider with the real tank (the whole circuit less out_buffer and hop_logic) gives
  -64.8 dBc, as the whole circuit does. The real divider with the tank held, each cell's
  response solved from the two sequences, gives -55.6 dBc.
* The whole circuit's RF-port waveforms replayed through 1 ohm into the core with the real tank
  give -65.5 dBc. With the common mode smoothed below 200 MHz they give -65.8 dBc, and with
  the differential content above 800 MHz removed they give -47.8 dBc.
* A tone held on the tank at the carrier makes an image current about 80 dB below the carrier
  current through the switches' output conductance, so that path is not the cause.

So on such draws the image depends on the RF port's differential content above 800 MHz. That is
the cells' own kickback near twice the LO, which develops across the divider's output impedance
while the tank swings, and no block deck with a held tank or an ideal IF source carries it.
The transistor figure itself also moves at these levels. With the band segments lengthened to
12.5 ns, the image of draw 4 at ss_hot read -62.0 to -66.8 dBc at window starts 0.5 ns apart, so
even an exact model could not hold 3 dB on draws trimmed that deep. The row stays on the pending
list with its figure. The model's vector error, printed beside it as agreement_deg, is budgeted
at 0.03 deg.

hop_logic's setup slack
~~~~~~~~~~~~~~~~~~~~~~~
The flow constrains each switch line to arrive 0.75 ns after HOP rises (the hop-settling budget
at ss_hot) into the switch gates' load, 0.2 pF on DIV_DC, with a 5 % derate. Each attempt is one run
of the flow bench (``signoff sim``), and the third is also the flow run inside the CI run of
commit 976ade1. The first run of the stock flow missed by 1.702 ns at ss_n40C_1v60. DIV_DC arrived at 2.46 ns: 0.43 ns of clock
tree, 1.53 ns of clock-to-Q in a set flop and 0.50 ns in the output buffer. The second attempt
kept DIV_DC and CAP_A as complements so that every register is a clear flop, and left HOP
without a clock tree, which gave -0.818 ns. The third keeps one register a line, leaves the
outputs unbuffered and allows only dfrtp_1, which gave -0.732 ns at ss_n40C_1v60, -0.592 ns
at ss_100C_1v60 and +0.258 ns at ff_n40C_1v95, with hold met and no routing violation. The
kit's slow views are at 1.60 V, below the IP's 1.71 V, and in them the fastest clear flop and
driver into 0.2 pF takes 1.235 ns. The transistor-level hop bench at 1.71 V measures 0.73 ns
from HOP to the last switch line at ss_hot, but with cell netlists that carry no junction areas
or wiring, so it does not show that the Liberty's lower voltage alone explains the miss. The
row stays on the pending list.

HOP pulse and the cells' netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The datasheet gave HOP only as "rising edge loads BAND" and put the switch lines at most
0.76 ns after HOP at 1.71 V. Both rested on the hop bench, which holds HOP high for 2 ns and
simulates hop_logic's standard cells from the kit's netlists, without junction areas or wiring.
A report against the datasheet ran the whole circuit with the kit's extracted cells instead.
With the LO and clock held and a 0.5 ns HOP pulse, only 1 of the 6 hops loaded at ss_cold and
2 of 6 at ss_hot, because the set flops that hold DIV_CW, DIV_CCW and CAP_B stayed high, and
after the hop into band 2 all five lines were high. Every hop loaded with 0.75 ns or more, and
with 1.5 ns in the whole circuit with the LO and clock running. The last line crossed 50 % at
0.75 ns at tt, 1.08 ns at ss_hot and 1.15 ns at ss_cold, against 0.52, 0.73 and 0.76 ns from
the plain netlists, and the worst nominal hop came to 3.45 ns at ss_hot and ss_cold (2.69 ns at
tt, 2.41 ns at ff_cold). Those runs were not repeated here.

The Pins table now gives HOP's shortest high time as the hop bench's 2 ns. The 0.76 ns
statement was withdrawn, and every line-delay and hop settling figure says that it comes from
the plain cell netlists. The benches still simulate those netlists, so the hop rows read low at
the slow corners, and hop_logic_cell_parasitics stands on the pending list until the cells
carry their junctions and wiring.
