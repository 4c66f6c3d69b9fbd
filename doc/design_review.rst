Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete failing case. The
table keeps the case, how serious it was, what changed and what shows the fix today. A second
reading of the plan, also without simulation, gave cases 10 to 15.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Band 3 with an unshaped IF (HD3 -18, HD5 -20 dBc at the RF port): the products at 2376
       and 6600 MHz move every cycle's period by about 1.4 %, so no hop ever meets the 1 %
       settling rule.
     - serious
     - Steady period ripple budgeted at 0.5 % per band. The divider shapes I and Q with three
       RC poles before the selector, for HD3 <= -28 dBc and HD5 <= -32 dBc at the RF port.
     - ``test_band_3_ripple_over_one_percent_never_settles`` (a 4488 MHz carrier with -34.7 dBc at
       2376 MHz and -32.2 dBc at 6600 MHz is reported as not settled). The divider bench prints
       HD3 and HD5, the hop bench each band's ripple.
   * - 2
     - Band 3 at the slow corners: the MIM runs high, the tank sits 6 % low and the image is
       suppressed by only 5.5 dB relative to the detuned carrier, so the untrimmed image row
       fails for about one seed set in four.
     - serious
     - Matching sized for the 90th percentile of the worst of 20 draws (0.77 deg and 1.35 %
       per axis), LO feedthrough held to -35 dBc before the tank.
     - Not built yet: the model and its unit case (a Q 5 tank 6.5 % low gives -5.5 dB) are on
       the pending list.
   * - 3
     - Hop into band 1 at ss_hot: a flip-flop's clock-to-Q alone uses most of the logic
       budget, and band 2 started the tank from far above the new carrier, for 3.2 ns in all.
     - serious
     - BAND is decoded ahead of the flip-flops, each flip-flop drives its switch line through
       one inverter, and band 2's DC level is set so its tank amplitude is near bands 1 and 3.
     - The hop bench prints the delay from HOP to the switch lines and every hop's settling.
       The bands bench prints each band's tank amplitude.
   * - 4
     - The model stops at the tank while the image is taken at the output, after a limiting
       buffer that strips half of a weak sideband, so model and transistors disagree by 4 to
       6 dB on every draw.
     - serious
     - The output buffer is now linear (see case 14), and the model will take its weak-tone
       transfer from a block deck.
     - The trim bench prints the untrimmed image at TANK and at OUT side by side.
   * - 5
     - Spur and hop rows without mismatch never see LO feedthrough, which needs an offset to
       exist.
     - serious
     - The spur row is measured on the whole circuit under mismatch, 20 draws at every corner.
     - The trim bench (spur_dbc, lo_feedthrough_dbc); the bands bench prints the nominal spur
       beside it.
   * - 6
     - The whole signoff run came to 250 to 290 CPU minutes against a 30 minute aim.
     - serious against the aim
     - Decks start from a checked operating point, both IF sequences run in one transient and
       each measurement uses one 3.788 ns window.
     - CPU time of each bench is recorded with each landing.
   * - 7
     - Quadrature error of the sequence where Q lags: "phase less 90 deg" sits at -180 deg and
       wraps, so sigma reads 180 deg.
     - minor
     - Each sequence is measured against its own expected +90 or -90 deg, wrapped to +-180.
     - ``test_quadrature_error_signed``.
   * - 8
     - One trim code cannot remove an IF error shared by both sequences, because it enters
       bands 1 and 3 with opposite sign.
     - minor
     - The IF budget is split into shared and per-sequence parts; the model applies each band's
       IF error with its sign.
     - Not built yet (model unit case with a pure Q-path delay), on the pending list.
   * - 9
     - Band 2 at full IF level is 3 to 7 dB above bands 1 and 3 and swings the tank outside
       its headroom.
     - minor
     - The divider's DC mode holds I and Q at a set fraction of the running amplitude (DC pair
       ratio 11.5 to 8.5).
     - The bands bench prints each band's tank amplitude.
   * - 10
     - The hop budget leaves out the divider's shaping poles: a new sequence that has to pass
       through three 600 MHz poles after the mode change needs 1.8 ns on its own.
     - serious
     - The divider now runs and shapes continuously; clockwise, counter-clockwise or DC is
       picked by tail steering after the shaping, so a hop sees only the selector's output pole.
     - The hop bench, which measures the whole cascade: worst hop 2.20 ns at tt and 2.96 ns at
       ss_hot.
   * - 11
     - A hop that ends on the wrong carrier passes, because settling is judged only against
       the segment's own final mean.
     - serious
     - The final mean period must also lie within 1 % of the commanded carrier's period, which
       the hop script takes from the BAND pins as driven; otherwise the segment length is
       printed.
     - ``test_hop_to_wrong_carrier_is_not_settled``; the planted sequence swap fails the
       main-function row.
   * - 12
     - Each transition tried at one clock phase hides up to 0.47 ns of wait.
     - serious
     - The mode change no longer waits for a divider edge. The hop bench makes every
       transition twice, the second pass half an IF period later.
     - The hop bench. At ss_hot the 3-to-1 hop took 2.96 ns at one phase and 2.08 ns at the
       other, so more offsets over the IF period are on the pending list.
   * - 13
     - The ripple budget leaves out the image, and the hop bench runs without mismatch, so a
       die with a -38 dBc image hops 0.4 ns slower than the bench shows.
     - serious
     - Not fixed yet: the hop bench still runs the nominal circuit.
     - On the pending list.
   * - 14
     - A limiting output buffer puts its third harmonic near -10 dBc at the output, and a spur
       search that only looks near the carrier never sees it.
     - serious
     - out_buffer is a degenerated, linear stage, and the spur search covers every 264 MHz bin
       from 264 MHz to 13.5 GHz except the carrier and the image.
     - The project's own row out_harmonic (third carrier harmonic at the output at most
       -26 dBc at every corner; -33.6 dBc at ff_cold), and the bands and trim benches
       (spur_dbc and its frequency).
   * - 15
     - Model agreement judged on a band that trims to a deep null needs about 0.01 deg of
       model accuracy.
     - serious
     - The comparison is to be made in the band with the worse image, with a vector-error
       budget for the model of about 0.03 deg.
     - Not built yet (the model), on the pending list with this rule.
