Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete failing case. The
table keeps the case, how serious it was, what changed and what shows the fix today. A second
reading of the plan, also without simulation, gave cases 10 to 15. Cases 16 to 24 come from the
review of the first circuit, which repeated its sign-off in a clean clone and measured its run
folders.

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
     - ``test_detuned_tank_suppression`` (a Q 5 tank 6.5 % low with the carrier at 4488 MHz
       gives -5.5 +/- 0.1 dB). The model bench prints each band's untrimmed image and the
       tank's and out_buffer's suppression at every corner, and the image_untrimmed row holds
       the worse band over 20 draws.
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
     - The output buffer is now linear (see case 14), and the model takes the tank's and
       out_buffer's response from an AC run of the top-order prefix at each band's bank
       setting (small signal, so not at the carrier's level).
     - The trim bench prints the image at TANK and at OUT side by side. Over the 160 band
       images of the CI run of commit 976ade1 they differ by a median of 0.29 dB, and by more
       than 1 dB on 18 of them, all 52 dBc or more below the carrier. The model's own misses
       are in the design failures (Model against transistors).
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
     - ``test_q_path_delay_is_left_in_both_bands`` (a 1 deg Q-path delay in both sequences:
       the search keeps (8, 8) and leaves 1 deg in both bands), and
       ``test_rf_side_error_is_left_in_both_bands``. The model bench prints the shared and
       per-sequence IF phase.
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
     - The mode change no longer waits for a divider edge. The trim bench's whole-circuit runs
       hop 2-3-1-2 on odd draws and 2-1-3-2 on even draws, with HOP at one of five offsets
       spread over the 1.894 ns IF period (the first 20 ps after a clock edge), so over the 20
       draws each of the six transitions meets each offset twice.
     - The own row hop_draws (trim.settle_ns, 20 draws, every corner) and
       ``test_twenty_draws_meet_every_transition_at_every_offset``.
   * - 13
     - The ripple budget leaves out the image, and the hop bench runs without mismatch, so a
       die with a -38 dBc image hops 0.4 ns slower than the bench shows.
     - serious
     - Hops run on the mismatch draws in the trim bench (case 12); the hop bench keeps the
       nominal circuit for the locked hop row.
     - The own row hop_draws.
   * - 14
     - A limiting output buffer puts its third harmonic near -10 dBc at the output, and a spur
       search that only looks near the carrier never sees it.
     - serious
     - out_buffer is a degenerated, linear stage, and the spur search covers every 264 MHz bin
       from 264 MHz to 13.5 GHz except the carrier and the image.
     - The project's own row out_harmonic (third carrier harmonic at the output at most
       -26 dBc at every corner; -37.3 dBc at ff_cold), and the bands and trim benches
       (spur_dbc and its frequency).
   * - 15
     - Model agreement judged on a band that trims to a deep null needs about 0.01 deg of
       model accuracy.
     - serious
     - The comparison is to be made in the band with the worse image, with a vector-error
       budget for the model of about 0.03 deg.
     - The trim bench compares model and transistors in the band whose transistor image is
       the worse one (agreement_db, agreement_band) and prints the gap as a vector error
       (agreement_deg). The row misses on 30 of 80 draws, all trimmed to between -52 and
       -70 dBc, with a median vector error of 0.08 to 0.12 deg against the 0.03 deg budget
       (design failures, Model against transistors).
   * - 16
     - ``m=N`` copies shared one draw with one unit's sigma (the kit divides by
       sqrt(l*w*mult)); every mismatch figure was off.
     - serious
     - ``mult=N`` on every ``m=N`` instance. Old and new figures of the divider and trim benches
       at tt are in the failure notes (draw 18: -39.2 to -44.7 dBc in band 1).
     - The divider and trim benches at every corner.
   * - 17
     - The bias lines settled with time constants near 10 ns (``nref``) and 4.7 ns (out_buffer's
       gates), so the benches measured a drifting circuit.
     - serious
     - A 1 mA local diode on the tail line, a 400 uA pfet diode line feeding 450 uA to the
       divider and 550 uA to quad_buffer, native-follower pre-charge of every bias pin, and
       out_buffer biased by a compensated divider. Start-up still takes 8.4 to 11.4 ns, and the
       row is open at every corner. The IF common mode settles last, and the pre-charge
       followers never turn fully off. A sensed-follower repair met 8 ns at tt and ff_cold but
       raised the cold corners' currents, so it was not taken (failure notes).
     - The own row startup (bands.startup_ns at most 8 ns, every corner); the divider bench's
       settle figures.
   * - 18
     - Every deck echoed ``op_converged = 1`` whatever the operating point did.
     - minor
     - The figure is gone. The divider deck starts from an operating point at full supply
       with a nodeset on the latch; the whole-circuit decks start from the supply ramp.
     - The decks.
   * - 19
     - The IREF pin needed 1.739 V at ss_cold against a 1.71 V supply; the benches hid it
       behind a fixed 1.8 V rail.
     - serious
     - IREF sinks into one diode; the cascode and the tail line are biased apart. Every deck
       feeds IREF from VDD through a pfet mirror.
     - The own row iref_headroom (at least 0.35 V, every corner).
   * - 20
     - RF halves near triode at ss_hot.
     - serious
     - Found right by simulation: -0.12 V of Vds - Vdsat at the IF peak at ss_hot on the first
       circuit (headroom bench). The RF halves and LO switches are wider, R_RF smaller, the IF
       common mode 0.2 V lower and the tails at 2.6 mA. Halving R_LO gave only 12 mV and was not
       used.
     - The headroom bench and its own row mixer_headroom (lowest Vds - Vdsat of every RF half
       and LO switch at least 50 mV, every corner).
   * - 21
     - out_buffer turned the tank's common-mode 6864 MHz into a differential 2376 MHz line and
       raised the carrier's third harmonic by 11 to 16 dB.
     - serious
     - Short, narrow tails (about 25 fF on each source), a low-Vt pair with 250 Ohm between the
       sources and a peaking capacitor across it, and a compensated-divider gate bias. The
       bands bench prints each band's worst line at OUT beside TANK.
     - The own rows out_added (at most 1 dB, every corner) and out_harmonic.
   * - 22
     - Band 1 sat 4.1 dB below band 2 at ss_hot and set the swing and the largest hop step.
     - serious
     - Not fixed. A band-1 boost of the mixer tails lowered band 1. A switched band-3 load
       let the IF third-harmonic product through and slowed the hop into band 3 to 6.3 ns at
       ff_cold. A lower selector gain in band 3's mode met 0.75 to 2.08 dB but raised band 3's
       LO feedthrough to -23.4 dBc at ss_hot. None was kept (failure notes), and the row
       (3.77 to 5.07 dB) stays on the pending list.
     - The own row band_balance (tank amplitudes within 1.5 dB, every corner).
   * - 23
     - The MIM units were commented as 180 and 270 fF; the kit gives 214 and 320 fF.
     - minor
     - Comments now give the kit's (w+0.15)(l+0.15)*2 fF/um2; the units were retuned on the
       extracted core at tt.
     - The bands bench.
   * - 24
     - The I path's offset at the RF port had a sigma of 3.3 to 3.8 mV; LO feedthrough reached
       -28.3 dBc on one draw at ss_hot.
     - serious against the spur margin
     - The DC pairs' gates follow DIV_DC (they leaked 2 to 5 mV of systematic offset), and the
       divider's limiter and filter-stage offsets are kept off the RF port by AC coupling.
       The selector pairs' own offset remains: the LO still reaches -26.9 dBc in band 3 on
       draw 11 at ss_hot, which holds the -26 dBc spur row but not the margin row, on the
       pending list.
     - The trim bench's lo_feedthrough_dbc and the own row spur_margin (at most -29 dBc, 20
       draws, every corner).
   * - 25
     - A report's 0.5 ns HOP pulse left set flops high at slow corners, and plain cell
       netlists understated line delay.
     - serious
     - Pins table gives HOP's 2 ns minimum, hop figures name their cell view.
     - Hop bench (2 ns pulse).
