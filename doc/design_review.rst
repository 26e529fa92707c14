Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second reading of the
plan and the specification added two cases (R2-1 and R2-2). Each finding is listed with its failing
case, its severity, the fix taken into the plan and the test or run that covers it. Where the part
that covers a finding is not built yet, the finding says so and the part stands in signoff/pending.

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
       at every corner. Runs on the schematic now; the extracted CTLE is pending (ctle_layout).
   * - DR-2
     - An unbounded fit sends both poles above 30 GHz for channels of 12 dB and more, and the DC gain
       then falls as 1/K until the slow-corner eye closes below 60 mV.
     - serious
     - The fit bounds K to the bank's largest ratio and fz, fp2 to 10 MHz to 10 GHz, and reports a
       bound that binds. Rs is fixed so that A0 holds within 1.5 dB over the codes.
     - The budget test with a steep loss, in which a bound binds and is reported. ctle_ac prints A0
       per code.
   * - DR-3
     - Ranking CTLE codes by the settled data level keeps code 0, because the level tracks the main
       cursor, which is largest at the least boost.
     - serious
     - Each code is ranked by its inner eye, measured by running the level down with unequal steps
       after tap and level adapt.
     - Not built yet: the logic bench case on the 14 dB model channel (logic, model).
   * - DR-4
     - The main cursor at the summer output reaches 390 mV, over a 250 mV level DAC, so every error
       sample reads one and the tap wanders.
     - serious
     - A 7-bit level DAC to 500 mV and a pad-to-slicer DC gain near 0 dB.
     - The slicer's level DAC range in its block bench. Training at every corner and the logic
       bench's auto-train case are not built yet (model, logic).
   * - DR-5
     - The model chain had no gain stage, so the model's main cursor is half the lane's and the
       agreement row fails near 50%.
     - serious
     - A gain-stage module with gain, pole and limiter fitted at each corner.
     - Not built yet: row model_agreement and the lane's print of each block's gain beside the
       model's (model).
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
     - The summer's signed tap in the dfe_loop bench. The logic bench case with a negative
       post-cursor is not built yet (logic).
   * - DR-10
     - The self-synchronised PRBS checker locks on all zeros and counts each error three times.
     - moderate
     - Seed from received bits, refuse an all-zero seed, run free, drop lock after 16 errors in 64
       bits.
     - Not built yet: logic bench cases (logic).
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
     - The demux bench (order_errors) and the lane compare test with swapped lines. The replay of the
       lane's demux outputs through the real logic is not built yet (logic_lane_replay).
   * - R2-2
     - Noise carried to the slicer by the L2 norm of the UI-sampled impulse response depends on the
       sampling instant, and can fall from 7.9 mV to 0.64 mV for a 1 GHz single pole.
     - serious
     - The statistical eye integrates the input noise density times the squared response over a
       stated noise bandwidth.
     - Not built yet: a known-answer test on a single-pole response (model_noise_bandwidth).
