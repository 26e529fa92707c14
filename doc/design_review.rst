Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second reading of the
plan and the specification added two cases (R2-1 and R2-2), a review of the first lane added R3-1 to
R3-5, a review of the changed plan added R4-1 to R4-6, a review of the first release added R5-1 to
R5-8, a review of the plan for the channel family added C1 to C3, a review of the channel-family
release added R6-1 to R6-11, and a review of the plan for the repairs and the analog slice added D1
to D5. Each finding is listed with its failing case, its severity, the fix taken into the plan and
the test or run that covers it. Where the part that covers a finding is not built yet, the finding
says so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A one-zero two-pole fit to a 4 dB channel gives 3.6 to 4.1 dB of boost at 800 MHz at tt and
       4.5 dB at ss_hot, over the 2 dB allowed at the lowest code.
     - serious
     - Code 0 is flat with its capacitors switched out. Codes 1 to 7 follow channels of about 6 to
       18 dB.
     - Row ctle_boost_lowest_code at ss_hot on the ctle_ac bench, which prints the boost of every code
       at every corner, on the extracted CTLE.
   * - DR-2
     - An unbounded fit sends both poles above 30 GHz for channels of 12 dB and more, and the DC gain
       then falls as 1/K until the slow-corner eye closes below 60 mV.
     - serious
     - The fit bounds K to the bank's largest ratio and fz, fp2 to 10 MHz to 10 GHz, and reports a
       bound that binds. Rs and its trims keep A0 within 1.5 dB over the codes.
     - The budget test with a steep loss, in which a bound binds and is reported. ctle_ac prints A0
       per code, and the project's row ctle_a0_spread holds its spread on the extracted CTLE.
   * - DR-3
     - Ranking CTLE codes by the settled data level keeps code 0, because the level tracks the main
       cursor, which is largest at the least boost.
     - serious
     - Each code is ranked by its inner eye, measured by running the level down with unequal steps
       after tap and level adapt.
     - The logic bench case inner_eye_rank on the 14 dB model channel, which checks the kept code
       against the inner eyes that the logic measured and against the model's own ranking.
   * - DR-4
     - The main cursor at the summer output reaches 390 mV, over a 250 mV level DAC, so every error
       sample reads one and the tap wanders.
     - serious
     - A 7-bit level DAC, since widened to about 790 mV at tt (see R3-1), and a pad-to-slicer DC
       gain near 0 dB.
     - Training on the model at every corner in the model bench (train_us, trained codes printed)
       and the logic bench's auto_14db and level_no_result cases.
   * - DR-5
     - The model chain had no gain stage, so the model's main cursor is half the lane's and the
       agreement row fails near 50%.
     - serious
     - A gain-stage module with gain, pole and limiter fitted at each corner.
     - The gain-stage module rnm_gain, the row model_agreement at every corner, and the lane bench's
       print of each block's DC and 800 MHz gain from the transistors beside the model's.
   * - DR-6
     - A calibration short at the summer leaves the CTLE and gain-stage offsets untrimmed, 31 to
       35 mV worst over 30 seeds.
     - serious
     - Calibration switches at the CTLE input tie both gates to vcm, and the offset search runs
       again at the chosen code.
     - Row slicer_offset_trimmed over 30 seeds, with mismatch on the whole path from the CTLE input
       to the slicer (slicer_trim).
   * - DR-7
     - A 0.69 VDD divider leaves the LVT tail 30 to 80 mV above its saturation voltage at ss_cold,
       and a high-impedance divider takes milliseconds to settle through the coupling capacitors.
     - serious
     - vcm = 0.73 VDD from a divider of at most 500 ohm Thevenin, a tail saturation voltage of at
       most 0.15 V, and a wait state of 300 us ahead of the offset search.
     - The project's row vcm_settle at ss_cold (rx_input start-up transient) and every lane row at
       ss_cold.
   * - DR-8
     - The DFE loop budget fills the UI exactly at ss_hot and settles only to 90%, leaving 0.2 of a
       tap step in the eye.
     - moderate
     - Slicer clock to output at most 250 ps, settling to 98% within 200 ps, skew and aperture
       counted.
     - The project's row dfe_loop_slack on the dfe_loop bench, and the lane at ss_hot.
   * - DR-9
     - Strong codes over-equalise and give a negative first post-cursor, which a one-polarity tap
       can't cancel.
     - moderate
     - A signed tap of -200 to +200 mV.
     - The summer's signed tap in the dfe_loop bench, and the logic bench case negative_tap, in
       which code 7 at tt (h1 of -60 mV) trains a negative tap.
   * - DR-10
     - The self-synchronised PRBS checker locks on all zeros and counts each error three times.
     - moderate
     - Seed from received bits, refuse an all-zero seed, run free, drop lock after 16 errors in 64
       bits.
     - Logic bench cases zero_stream, inverted_stream and single_error, and the checker's own
       testbench in tests/rtl.
   * - DR-11
     - A transmitter that starts on its first bit leaves 0.43 V on the coupling capacitors, about
       150 mV of offset at the slicer for the whole run.
     - moderate
     - The bench transmitter holds the midpoint for the operating point and the first 20 ns, and the
       compare opens only once the pad baseline is within 5 mV.
     - The project's row lane_baseline on the lane bench.
   * - R2-1
     - The bit order between the transistor demultiplexers and the logic is not defined, so the lane
       bench could reorder lines to pass while the joined chip scrambles the word.
     - serious
     - dout[0] is the oldest bit, rx_data[2k] is even bit k and rx_data[2k+1] is the odd bit that
       follows it. The lane bench decodes with this map only and searches only a global offset.
     - The demux bench (order_errors), the lane compare test with swapped lines, the lane bench's
       replay of its rx_data lines and clk100 through the real logic at every corner (row
       lane_replay), and the logic bench case replay_lane on the replay file of the tt lane.
   * - R2-2
     - Noise carried to the slicer by the L2 norm of the UI-sampled impulse response depends on the
       sampling instant, and can fall from 7.9 mV to 0.64 mV for a 1 GHz single pole.
     - serious
     - The statistical eye integrates the input noise density times the squared response over a
       stated noise bandwidth.
     - The single-pole known-answer test of the noise integration in tests/test_stateye.py, and row
       phase_margin at ss_hot.
   * - R3-1
     - The main cursor at the summer output (526 mV at ss_cold, code 5) lies close to the level
       DAC's full scale, so LMS parks the level at full scale and the CTLE search counts it as no
       result.
     - serious
     - The level units were widened so that full scale is at least 1.48 times the main cursor at
       every corner.
     - The project's row level_headroom (at least 1.3) at every corner on the model bench, and the
       logic bench case level_no_result.
   * - R3-2
     - The budget's fit sits on a constant fp1/fz bound and its code over-equalises.
     - moderate
     - The bound is the bank's own largest fp1/fz, read from the CTLE's characterised code table at
       the corner, and the link printout sets the budget's code beside the trained code with h0, h1
       and the inner eye of each.
     - The budget test in which a table's ratio binds, the code comparison test, and the model
       bench's link printout at every corner.
   * - R3-3
     - Three of the eight CTLE codes lie within 0.6 dB of each other at ss_hot.
     - moderate
     - The input pair was widened for a larger ratio at the same DC gain, two trim paths across Rs
       open at code[1] and code[2] so that the ratio rises with the code, and the capacitors were
       fitted for equal steps of boost at 800 MHz. The DC gain spans at most 1.5 dB over the codes.
     - The project's rows ctle_step_min (at least 0.5 dB), ctle_step_max (at most 1.5 dB) and
       ctle_a0_spread (at most 1.5 dB) on the extracted CTLE at every corner, the row ctle_a0_spread
       of the CTLE's own configuration, ctle_ac's boost of every code, and the boost rows on the
       extracted CTLE.
   * - R3-4
     - The CTLE bank's switch nodes have no DC path.
     - moderate
     - Each bank node has a 0.42 by 0.5 um pull-down to VSS gated by its unit's code bit, so a
       selected unit sits at VSS and an open unit sees only a junction. The code[2] switch was
       widened to 32 um.
     - The project's rows ctle_bank_dc_path (at most 100 kohm, every corner) and ctle_switch_ron (at
       most 60 ohm at ss_cold) on the extracted CTLE.
   * - R3-5
     - The logic's input timing against clk100 is not taken from the circuit.
     - moderate
     - The demux bench prints the earliest and latest change of the rx lines after the clk100 edge
       before them (clk100_to_rx_min_ps, clk100_to_rx_max_ps). ``make flow-delays`` writes the latest
       and earliest of every corner into the flow's constraints, which add the 5% derate. ss_cold,
       not the slow corner, gives the latest change.
     - The flow bench's setup and hold slack at the slow and fast corners (setup_slack_slow,
       hold_slack_slow, setup_slack_fast, hold_slack_fast).
   * - R4-1
     - Single-sample sign-sign LMS wanders over several codes on the measured residual ISI and never
       meets its dither test.
     - serious
     - Up/down vote counters step a code at plus or minus 16, and make a hold update after 64 votes
       without a step. The dither test takes 64 updates within two steps of the window's start.
     - Logic bench cases lms_dither and auto_17db, and the vote counter testbench in tests/rtl.
   * - R4-2
     - A live tap during the second offset pass latches the data slicers.
     - serious
     - Tap and level are held at zero in both offset passes.
     - Logic bench case offset2_tap_held (a tap of at least 15 codes at the end of CTLE, trims of both
       passes within one code) and the sequencer testbench in tests/rtl.
   * - R4-3
     - The lane bench repeats training and would push CI past 30 minutes, and a fault on a lane row
       would rerun the lane at every corner.
     - moderate
     - The lane's simulator settings were changed to at least halve its CPU time a bit, and no fault
       is aimed at a lane row.
     - The CI wall time of each landing, and the lane's cpu_s_per_bit figure.
   * - R4-4
     - The statistical eye's slicer noise depends on a free noise bandwidth.
     - moderate
     - The noise bandwidth is the front end's own, referred to its peak gain.
     - The single-pole known-answer test in tests/test_stateye.py and row phase_margin at ss_hot.
   * - R4-5
     - Frozen mode as written equals auto-train.
     - moderate
     - Frozen stops adaptation at once in any state, and a change of mode takes effect at the next
       word.
     - Logic bench case frozen_tracking (frozen entered during LMS and from tracking).
   * - R4-6
     - The channel beyond reach ends on the minimum-eye rule rather than a time-out.
     - moderate
     - A best inner eye below MIN_EYE repeats the search until the CTLE time-out, and the cause is
       recorded.
     - Logic bench case beyond_30db (train_fail, cause CTLE, codes unchanged after the failure).
   * - R5-1
     - On the model at tt, channels of 7, 10 and 14 dB all trained on code 7. At 7 dB that code
       leaves h1 of -261 mV, beyond the tap's 212 mV, and drives the gain stage and summer past their
       characterised ranges, so the model stops on range assertions.
     - serious
     - A code whose trained tap is negative by more than one eighth of its trained level is not
       eligible, and a later code must beat the kept one by more than one level step. The gain stage
       has a low-gain setting, chosen by the search from the level of code 0. The characterisation
       covers the family's largest signal at both settings, and a model assertion fails every bench
       that runs the model.
     - The model bench trains the family (2, 5, 8, 11, 14 and 17 dB) at every corner, with rows
       family_untrained, family_code_falls, family_code_span, family_margin and family_overequalised.
       The lane_short bench runs the transistor lane on the 2 dB member. Logic bench cases family_5db,
       inner_eye_rank, ineligible_code, gain_high_14db and short_low_gain, and the planted fault
       eligible_tap_magnitude.
   * - R5-2
     - On the noiseless model sign-sign LMS stopped at a tap of -9 on the 14 dB channel, where -13
       cancels h1.
     - moderate
     - The sampled model adds seeded noise (2 mV rms at the input times the front end's peak gain)
       and 8 ps rms of seeded jitter during training.
     - Logic bench case tap_cancels_h1 (trained tap within two codes of the tap that cancels h1, at
       the committed tt parameters) and the model bench's training at every corner.
   * - R5-3
     - The integration model ran only from the project's root and took no user channel.
     - moderate
     - The parameter files are found by a path set at compile time, and a user's channel enters as
       a pulse file written by the characterisation.
     - make integration, run by make check from a temporary folder and again on the pulse of a
       fitted Touchstone channel.
   * - R5-4
     - A write at the first clk100 edge after reset release was acknowledged while the synchronised
       reset still held the registers, and was lost.
     - minor
     - pready is low while the internal reset holds.
     - The reset testbench writes at each of the first four cycles after release, through the logic
       bench's case reset_write.
   * - R5-5
     - The trim's full scale covers only 3.3 sigma of the 21 mV rms path offset.
     - serious
     - Not fixed in this release. The trim is to cover five sigma at every corner.
     - Not covered yet. It waits for the release that draws the summer and the slicer, and stands
       in signoff/pending.
   * - R5-6
     - The DFE loop slack is measured with an ideal clock and a full-scale tap, and is -64 ps under
       the lane's own conditions at ss_hot.
     - serious
     - Not fixed in this release. The loop is to be measured under the lane's conditions with the
       tap swept over the trained codes.
     - Not covered yet. It waits for the release that draws the summer and the slicer, and stands
       in signoff/pending.
   * - R5-7
     - vcm_settle is judged at ss_cold, but ss_hot settles later, and a transmitter starting from
       0 V lengthens settling to about 310 us.
     - moderate
     - Not fixed in this release. The row is to be judged at every corner from a transmitter at 0 V.
     - Not covered yet. It waits for the release with the centre-tap start-up path, and stands in
       signoff/pending.
   * - R5-8
     - The sampling phase is placed by the bench from the model's pulse peak, and nothing in the lane
       or the logic can move it.
     - moderate
     - A sampling-phase adjust under the training logic.
     - Not covered yet. It waits for the sampling-phase adjust, and the datasheet states that the
       phase is set by the bench.
   * - C1
     - Charging a code for its negative tap still keeps code 7 on the 7 dB member, because the
       scores of codes 1 to 7 lie within three level codes.
     - serious
     - Over-equalisation disqualifies a code (the eligibility rule of R5-1), and the family rows
       require several distinct trained codes.
     - Row family_code_span at every corner and logic bench case family_5db.
   * - C2
     - On the 7 dB member the summer's input sum reaches 0.756 to 0.935 V at codes 4 to 7 against a
       characterised reach of 0.805 V, because the sweeps were driven from the pad.
     - serious
     - The gain stage and the summer are each swept from their own source, through the output
       resistance of the stage before, to full saturation.
     - The model bench training the 2 dB member at every corner with no range assertion, and the
       lane_short bench.
   * - C3
     - Taking the bulk delay out of every term of a four-port moves a reflection 12.6 ns ahead of
       time zero, which no stable fit can follow.
     - serious
     - The delay comes out of the transfer terms only and goes back as T lines on the
       transmitter-side legs. Passivity is tested before enforcement, and SDD22 is checked as well
       as SDD21.
     - tests/test_user_channel.py in make check, which fits the 17 dB channel's own Touchstone file
       and compares its pulse with the ladder's.
   * - R6-1
     - A restart in frozen mode set the PRBS count's clear, and the freeze then held it high, so the
       count stayed at zero while errors arrived.
     - serious
     - The clear is registered every cycle outside the freeze hold, and so is the search's start.
     - The sequencer testbench restarts while frozen with errors injected and requires a count that
       rises, and a freeze on the first OFFSET cycle must not hold the search's start.
   * - R6-2
     - A pass was judged on the kept code's inner eye, which the one-step tie can leave one level
       step below a later eligible code, so eyes of 63 63 64 63 64 63 with MIN_EYE 64 failed.
     - minor
     - A pass is judged on the best eligible inner eye, and the tie applies to the choice of code
       only.
     - A logic testbench case at the MIN_EYE boundary with the kept eye one step below the best.
   * - R6-3
     - An eligibility test that reads the live run-down level instead of the stored trained level
       passed 22 of the 23 logic bench cases.
     - moderate
     - ineligible_code places a code between the two tests, and the 5 dB member is ranked against
       the reference from its own cursors.
     - The planted logic fault eligible_live_level, caught by the logic bench in ``signoff run``.
   * - R6-4
     - A measured cable pair with reflective ends failed SDD22 (0.091 against 0.02), because its
       far end's echo at twice the bulk delay is beyond a rational fit of a few hundred poles.
     - serious
     - The reflection terms are split into a near part and a remainder with the round trip taken
       out, realised behind a matched delay, and the realisation's passivity is tested on a dense
       sweep.
     - The reflective-end case written here (the 14 dB construction between mismatched sections,
       no point below 10 MHz) through every check of the fit in make check.
   * - R6-5
     - DC taken as a line through the first two points put DC below every point of a measured file
       whose first point was low on one leg, and every check of the fit failed.
     - serious
     - DC comes from a trend of each leg's loss over the low band with the first point
       down-weighted, and the budget takes the same DC.
     - Cases with a first point 2 dB low (non-reciprocal) and 2 dB high, and one starting at
       50 MHz, in make check.
   * - R6-6
     - On a 50 MHz grid the thru's phase turned 4.48 rad a step, and the bulk delay came out at
       93.7 ns against 13.6 ns.
     - serious
     - A file whose thru phase moves by more than about pi/2 between points, or whose step does not
       resolve the delay and the cursor window, is refused with the step that it needs.
     - The reflective-end case decimated to a 50 MHz grid, refused in make check.
   * - R6-7
     - make user-channel refused a file name with capitals and a dash.
     - minor
     - One cleaned name serves the fit, the Makefile and USER_CHANNEL.
     - A case whose file name has capitals and a dash, in make check.
   * - R6-8
     - The delay lines on the transmitter-side legs delay SDD11 by twice the bulk delay, which the
       datasheet denied.
     - minor
     - The fit's report prints SDD11 against the file, and the datasheet states its timing.
     - The fit's report in make check.
   * - R6-9
     - The lane's time step was not converged, and damping alone moved the ff_cold eye by 6%.
       lane_short alone ran damped, a choice made on its outcome.
     - serious
     - One integration setting for every lane bench, chosen by a convergence run at ff_cold and
       ss_cold on the 14 dB and 2 dB members.
     - make convergence, whose table stands in the design notes, and the lane benches on that
       setting.
   * - R6-10
     - The low-gain setting is a shunt across the gain stage's load, so its input pair still
       compresses at 247 to 275 mV while the 2 dB member drives up to 0.87 V into it.
     - serious
     - Not fixed here. The low setting is to widen the input range by switched degeneration.
     - Not covered yet. It waits for the chain that stays linear, and stands in signoff/pending as
       review_short_channel_compression.
   * - R6-11
     - lane_short runs at ss_cold, where the 2 dB member trains at low gain with the second
       smallest level.
     - moderate
     - Not fixed here. The corner is to be chosen from the trained main cursor once the low setting
       is rebuilt.
     - Not covered yet. It waits for the chain that stays linear.
   * - D1
     - Members that train at high gain put more than the gain stage's 1 dB input into it (5 dB at
       ss_hot 427 mV against 290 mV), with linear h1 over h0 of -0.15 to -0.24.
     - serious
     - Not fixed here. The chain is to be linear at every member's trained setting.
     - Not covered yet. It waits for the chain that stays linear, with the row
       family_linear_overequalised.
   * - D2
     - A converged time step may cost 63 to 110 CPU minutes more than the CI budget allows.
     - serious
     - The convergence run records the CPU seconds a bit of each setting, the cheapest converged
       setting is used, and the test suite runs in parallel.
     - The convergence table in the design notes and the time that .ci/run prints.
   * - D3
     - Energy of 10 pJ/bit needs current from the gain stage that the DFE loop and linearity need.
     - moderate
     - Not fixed here. The aim is 11 pJ/bit from the centre-tap divider and the idle tap units.
     - Not covered yet. It waits for the energy step.
   * - D4
     - A start-up path tied to WAIT never runs in forced mode, and a freeze in WAIT holds it on.
     - moderate
     - Not fixed here. The path is to run for a fixed count from reset release in every mode.
     - Not covered yet. It waits for the centre-tap start-up path.
   * - D5
     - A least-squares DC trend below 100 MHz still weights the first point by up to 21.
     - moderate
     - The first point is down-weighted, the trend is fitted over a wider band with the loss rising
       with frequency.
     - The low, high and 50 MHz-start cases in make check.
