Logic bench
===========

The logic bench closes the loops of the training logic (rx_logic, rtl/) around the real-number model
(rnm_lane, model/) in Icarus Verilog and checks each behaviour that the specification and the
design review ask of the logic. It runs at no corner. The model reads the parameter file that the
characterisation wrote at tt (model/params/params_tt.txt), and two cases derive their own parameter
files from it. Three cases run the logic's own testbenches in tests/rtl instead of the model. Every
case is self-checking, prints one line with its verdict and reason, and counts as a failure when its
simulation cannot run.

Training testbench
------------------

model/train_tb.sv instantiates rx_logic and rnm_lane, whose ports join by name, and adds a bench
transmitter, an APB driver and monitors.

The transmitter sends PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) from an all-ones state into
tx_word, bit 0 first, in the bit order of makeflat.prbs. rst_n is released four clk100 cycles after
the model's pulse measurement, and the register writes follow in address order with CTRL last. Every
code, the state and the flags are sampled at the falling edge of clk100, where they are stable.

The testbench ends when trained or train_fail rises and every scheduled event has happened, after a
hold of a few cycles. It then reads the error count, STATUS, LEVEL, the time-outs and the inner eye
of every code over APB and writes the result file. If the limit is reached first, the result file
is written with status timeout and the run exits with status 1. A model assertion also makes the
run exit with status 1, and the result file then gives the count in model_failures.

The logic bench compiles tests/rtl/search_monitor.sv beside train_tb as a second top level. The
monitor reads the sequencer's own signals and, given +search_log=FILE, writes one row for each code
that the CTLE search finishes, under the condition that writes the eye table. A row holds the pass,
the code, the tap and level stored for the code, its inner eye (127 for no result) and 1 when the
code was not eligible, the bit that EYE_CODE[15] reads. The bench passes the option to every run as
NAME_search.txt.

Plusargs
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - plusarg
     - default
     - meaning
   * - +rnm_params=FILE
     - model/params/params_tt.txt
     - model parameter file (read by rnm_lane)
   * - +rnm_channel=NAME
     - pulse_14db
     - pulse_14db, pulse_17db or pulse_30db (read by rnm_lane)
   * - +rnm_mismatch_d_even=V and the three others
     - 0
     - injected slicer offset in V (read by rnm_lane)
   * - +rnm_mode, +rnm_cursors, +rnm_pulses, +rnm_samples, +rnm_wave
     -
     - passed to rnm_lane, see the model's manual
   * - +mode=NAME
     - auto
     - auto, forced, frozen or tracking, written to CTRL[1:0]
   * - +prbs15
     - PRBS7
     - PRBS15 in the transmitter and CTRL[3]
   * - +wait_cycles=N
     - register default
     - WAIT_CYCLES
   * - +reg_XX=VALUE
     -
     - any register write, XX the register number in two lower-case hex digits, VALUE decimal or
       0x hex (for example +reg_07=4 or +reg_0b=0x2503)
   * - +limit=N
     - 200000
     - clk100 cycles after reset release before the run gives up
   * - +run_to_limit
     -
     - the limit is the planned end of the run (forced mode, long windows)
   * - +stop_state=S
     -
     - end the run when state S is entered
   * - +hold=N
     - 100
     - cycles simulated after the result
   * - +tx_zero, +tx_invert
     -
     - all-zero stream, inverted stream
   * - +flip_word=W, +flip_bit=B
     - none, 0
     - invert bit B of the W-th word sent (words counted from the first clk100 edge)
   * - +freezeK_state=S, +freezeK_delay=N, +freezeK_cycles=N, +freezeK_resume=MODE
     - none, 0, 2000, none
     - K = 1 or 2. After N cycles in state S, write frozen to CTRL, watch every code for the given
       cycles, then write MODE. Event 2 waits for event 1.
   * - +step_e=V, +step_delay=N
     - 0, none
     - N cycles after trained rises, add V to the mismatch of both error slicers
   * - +watch_from=N
     - none
     - count every change of state or code after cycle N
   * - +trace_every=N
     - 256
     - trace row interval in cycles (a row is also written at each change of state, trained,
       train_fail or gain_low)
   * - +result=FILE, +trace=FILE, +lines=FILE
     - train_result.txt, train_trace.txt, none
     - output files. The lines file holds every change of clk100 and rx_data, time in ps.
   * - +search_log=FILE
     - none
     - one row for each code that the CTLE search finishes (read by search_monitor)

Result file
~~~~~~~~~~~

One ``key = value`` line a key, after # comment lines. A value of ``na`` marks an event that never
happened. Trims and taps are signed numbers, cycles count from reset release.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - value
   * - status
     - complete, or timeout when the limit came first
   * - model_failures
     - model assertion failures
   * - cycles
     - cycles simulated after reset release
   * - trained, train_fail, prbs_lock, state, fail_cause
     - from STATUS at the end
   * - lock_seen
     - 1 if the PRBS checker was locked at any time more than 16 cycles after cal fell, so that the
       offset passes' bits do not count
   * - errors
     - PRBS error count at the end
   * - train_cycles, fail_cycles
     - cycle at which trained or train_fail first rose, -1 if never
   * - ctle_code, dfe_tap, dlev, trim_d_even, trim_d_odd, trim_e_even, trim_e_odd
     - codes at the end
   * - gain_low
     - CODES[7] at the end, 1 for low gain
   * - best_eye, eye_0 to eye_7
     - LEVEL[14:8] and EYE_CODE[14:8] for each code
   * - timeouts, wait_cycles
     - TIMEOUT_OFFSET, TIMEOUT_CTLE, TIMEOUT_LMS, TIMEOUT_CHECK and WAIT_CYCLES
   * - latency
     - the model's latency in cycles
   * - offset1_trims, offset2_trims
     - the four trims at the end of the first and second offset pass
   * - ctle_exit_tap
     - tap in the last cycle of CTLE
   * - ctle_passes
     - CTLE passes started
   * - lms_cycles, lms_end_state
     - length of the last LMS visit and the state that followed it
   * - watch_changes, fail_changes
     - changes after +watch_from, and changes of any code after train_fail rose
   * - freezeK_cycle, freezeK_state, freezeK_changes
     - when each freeze was written, the state it caught, and the changes of state or code seen
       while frozen
   * - trained_tap, trained_dlev, step_cycle, step_dlev
     - codes when trained rose, and the level when the offset step was applied
   * - done_tap_range, done_dlev_range, done_moves, done_untrained
     - lowest and highest tap and level after trained, steps of each, and cycles with trained clear
   * - flip_sent, flip_errors_before
     - whether the bit was flipped, and the error count when it was sent

The trace file has one row of cycle, state, ctle_code, gain_low, dfe_tap, dlev, the four trims,
trained and train_fail.

Python interface
~~~~~~~~~~~~~~~~

makeflat.train compiles the testbench once with ``iverilog -g2012`` (model/rnm_params.sv first, then
the model, rtl/ and the testbench) and runs it with ``vvp -n``, one process a run, in a given folder.
It fails with TrainError when iverilog or vvp is missing, when the compile fails, when a run exits
non-zero, and when the result file has a missing, repeated, unknown or garbled key.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - function
     - returns
   * - compile_bench(folder)
     - path of train_tb.vvp
   * - run(image, folder, plusargs, name)
     - the result as a dict, with train_us, eyes, the trace path and the run's CPU seconds
   * - parse_result(path)
     - the result as a dict
   * - plot_trace(trace, png, title)
     - a PNG of codes and state against time

The logic bench compiles the same sources with the search monitor added, through its own
compile_bench, and runs them with makeflat.train.

Running the bench
-----------------

``PYTHONPATH=python build/venv/bin/python -m makeflat.logic_bench`` runs from the project's root and
works in $SIGNOFF_DIR, or in --out, or in build/logic_bench. It compiles the testbench, takes the
cursors of the 14 dB channel from a short run, and then runs the simulations, three at a time
(--jobs). The two runs of ineligible_code follow each other, because the second takes its TAP_RATIO
from the first. It ends with a line for each case, the CPU time of each simulation, ``train_us``,
``failures = N`` and ``cases = M``, and plots the auto_14db trace into train_14db.png. It exits with
status 1 when a simulation could not run, and with status 0 otherwise, whatever the failures.

A signoff entry for it reads::

   [[bench]]
   name = "logic"
   command = "PYTHONPATH=python build/venv/bin/python -m makeflat.logic_bench"
   no_corners = "the logic bench runs the logic around the model's committed tt parameters"
   minutes = 10

--replay FILE and --replay-start S feed the replay case with the transistor lane's lines.

Cases
-----

Every case with a short wait writes WAIT_CYCLES = 200, because the common-mode wait is not what it
tests. auto_14db runs with every register at its reset value. short_low_gain writes a knee of 64 to
GAIN, well under the 2 dB member's code-0 level of 78 at tt, so that the member switches to low gain
at tt. level_no_result writes a knee of 255, because its shortened level table puts code 0 high in
the level's range and its main cursors are worked out at high gain. The injected mismatch of
offset2_tap_held is +20, -15, +25 and -10 mV on data even, data odd, error even and error odd.

ineligible_code runs the 14 dB channel twice with a short wait, up to OFFSET2. The first run writes
TAP_RATIO with its reset value, so that both runs make the same register writes and their first CTLE
pass stores the same taps, levels and inner eyes. From the search log of the first run the bench
takes the TAP_RATIO at which the rule marks at least one code and leaves at least one other code
eligible although its tap times the ratio exceeds 32 times its inner eye plus one. Of those ratios
it writes the one that puts such a code farthest from both limits. The one code added to the inner
eye allows for a fall of the level in the last word of the run-down, which the registered test does
not yet see. A logic that tests the run-down inner eye in place of the stored level marks that code
and fails the case. The second run is checked on its own search log, so the case also fails when no
code lies between the two tests there.

min_eye_tie runs tests/rtl/sequencer_tb.sv with +min_eye_only on its ideal front end, where codes
0 to 6 alternate between two main cursors one level step apart and code 7 has a narrow eye. MIN_EYE
starts at 127, so every pass is rejected. While code 7 adapts, the testbench reads the eye table and
waits for a pass whose kept code has an eye one step under the widest eligible eye of codes 0 to 6.
It then writes that widest eye to MIN_EYE before the pass ends. In a second training it writes the
widest eye plus one in the same way, and then 8. Both values come from the eyes of the pass that
they judge.

.. list-table::
   :header-rows: 1
   :widths: 17 18 65

   * - case
     - run
     - passes when
   * - auto_14db
     - 14 dB, defaults
     - trained, no train_fail, state DONE, PRBS locked and zero errors after CHECK. Prints train_us.
   * - auto_17db
     - 17 dB, short wait
     - trained, no train_fail, zero errors
   * - beyond_30db
     - 30 dB, short wait
     - train_fail with cause 3 (CTLE), at least 16 x TIMEOUT_CTLE cycles in CTLE (a time-out, not
       the minimum-eye rule), and no code changed after train_fail rose
   * - forced
     - forced mode, 20,000 cycles
     - every code equals its FORCE register (CTLE 4, tap -9, level 40, trims +3, -5, -7, +2) and
       gain_low equals GAIN[8] = 1, nothing changes after cycle 100, the state stays IDLE and both
       flags stay clear
   * - frozen
     - tracking mode, two freezes
     - a freeze 64 cycles into LMS and a freeze 3000 cycles into DONE catch states 5 and 7, and no
       code or state changes over 2000 cycles of each
   * - tracking
     - same run
     - after a 30 mV step of the error slicers' offset, 500 cycles after trained, the level ends
       within 2 codes of the code whose level table entry is 30 mV lower, the level moved, the tap
       stays within 3 codes of its trained value and trained never clears
   * - lms_dither
     - auto_14db
     - LMS goes on to CHECK in fewer than 16 x TIMEOUT_LMS cycles
   * - offset2_tap_held
     - 14 dB, tap table halved, mismatch, stop at LMS
     - the tap at the end of CTLE is at least 15 codes, every first-pass trim is nonzero, and each
       second-pass trim is within one code of the first
   * - inner_eye_rank
     - auto_14db
     - the search log's eyes equal EYE_CODE, the kept code has the largest inner eye among the
       eligible codes (the lower code on a tie), LEVEL[14:8] equals the widest eligible eye, the
       model's reference from the run's own cursors finds the kept code eligible or near the
       limit, its reference eye is at least 90% of the best eligible code's, and every code away
       from the limit is judged eligible or not as the reference judges it
   * - level_no_result
     - 14 dB, level table scaled, knee 255, stop at OFFSET2
     - every code whose main cursor is over the level's full scale by 5% reads 127 in EYE_CODE, and
       every code 5% below it has a result
   * - negative_tap
     - auto_14db
     - the kept code has a negative first post-cursor in the model and the trained tap is negative
   * - zero_stream
     - all-zero stream, TIMEOUT_CTLE = 400
     - no PRBS lock with the inputs connected, train_fail with cause 3 or 6
   * - inverted_stream
     - inverted stream, short wait
     - train_fail with cause 6 (CHECK)
   * - single_error
     - forced mode, one flipped bit
     - the error count rises by exactly one and the checker stays locked
   * - reset
     - tests/rtl/reset_tb.sv
     - no output is x or z during and after reset
   * - replay_model
     - forced mode, lines dumped
     - the model's lines, replayed through rx_logic, give zero errors at one offset
   * - replay_lane
     - --replay
     - the transistor lane's lines, replayed, give zero errors at one offset over at least 254
       bits. Without a file the case fails with "no transistor replay file".
   * - family_5db
     - 5 dB member, short wait
     - trained at high gain, no train_fail, and the search ranked as in inner_eye_rank against the
       reference from the member's own cursors. The case fails when the parameter file holds no
       pulse_05db.
   * - tap_cancels_h1
     - auto_14db
     - the trained tap is within two codes of the reference tap of the kept code, from the run's
       own cursor dump
   * - reset_write
     - tests/rtl/reset_tb.sv
     - writes whose access phase starts at edges 1 to 4 after rst_n rises all read back, after 2,
       1, 0 and 0 wait states
   * - ineligible_code
     - 14 dB, short wait, TAP_RATIO from a first run, stop at OFFSET2
     - at least one code is marked, at least one unmarked code has a negative tap whose magnitude
       times the ratio exceeds 32 times its inner eye plus one, the mark of every code equals the
       rule applied to its logged tap and level with the written ratio, and the kept code has the
       largest inner eye among the unmarked ones
   * - gain_high_14db
     - auto_14db
     - trained with gain_low clear
   * - short_low_gain
     - 2 dB member, short wait, knee 64
     - trained, no train_fail, gain_low set, CTLE code 1 or lower, and gain_low first rose in CTLE
       at code 0. The case fails when the parameter file holds no pulse_02db or no low-gain records
       (gain_low and gain_low_exponent).
   * - min_eye_tie
     - tests/rtl/sequencer_tb.sv, +min_eye_only
     - with MIN_EYE equal to the widest eligible eye of a pass that keeps a code one step under it,
       that pass is accepted on the kept code and LEVEL[14:8] reads the widest eye. With MIN_EYE
       one step higher such a pass is rejected and the search starts again at code 0.

The forced runs of single_error and replay_model take the eligible code with the widest reference
eye, its reference tap, level 0 and trims 0. The first words of a run follow a history of -1 in the
sampled model and can hold a decision error, so single_error counts the errors from the moment the
bit is sent.

Reference of the model
~~~~~~~~~~~~~~~~~~~~~~

The bench ranks the codes itself from the 64 cursors that +rnm_cursors writes for each code, through
the model's three limiters. inner_eye_rank and tap_cancels_h1 read the cursors that auto_14db
dumped, and family_5db those of its own run on the 5 dB member. Over a PRBS7 period it takes h1 at
the summer output as half the difference of the mean ones after a one and after a zero. The tap is
added after the limiters, so this h1 is smaller than the cursor dump's own, 40.3 against 46.6 mV at
code 7 of the 14 dB channel in the logic bench of the CI run on 9c8a78a. The reference tap is the
entry of the tap table nearest to h1, so it keeps to the DAC's range and codes, and the reference
eye is the lowest one over the period with that tap in place. A code whose h1 is below minus one
eighth of its main cursor after the limiters is not eligible, and the ranking keeps a later code
only when its eye is wider by more than one level step, the step of the level table in volts, as the
search does in level codes. LMS settles within about two codes of the cancelling tap, so a code
whose h1 lies within two tap steps of that limit is marked as near it, and either verdict of the
logic is accepted there. The reference is a ranking aid and not a figure. tests/test_rtl.py checks
it on hand-made cursors with known taps, eyes and verdicts, and checks the reader of the search log
on good and garbled files.

Derived parameter files
~~~~~~~~~~~~~~~~~~~~~~~

Both files are written into the run folder at each run from the parameter file in use, with a
first comment line that says how they were made, so they follow every new characterisation.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - file
     - change
   * - params_fine_tap.txt
     - tap table times 0.5. Code 7 ends CTLE with a tap of about 11 codes at tt, below the 15
       codes that the second-offset case needs, and a tap DAC of half the step doubles it.
   * - params_short_level.txt
     - level table scaled so that its full scale lies at the geometric mean of the two lowest main
       cursors of the 14 dB channel (after the limiters), so every code but one has its main cursor
       above the level range.

Replay of the lane's lines
--------------------------

benches/logic/replay_tb.sv drives rx_logic's rx_data and clk100 from a list of events and writes
the word at every falling edge of clk100 after reset. makeflat.replay reads a text file of time (s)
and the nine signals clk100, rx_data0 to rx_data7 (V), one row a time point, digitises each at
VDD/2 with linear interpolation between rows, replays the events, and compares the captured words'
bits, bit 0 first, with the sent bits at one global offset and the same polarity.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - function
     - use
   * - write_lines(path, time, clk100, data_lines)
     - writes the file from the lane's waves
   * - replay(path, sent, folder, vdd, start, count)
     - compares the words captured after start (s), or count of them, and returns words, bits,
       errors and offset
   * - synthesise(digital, path, vdd, edge)
     - a line file with 100 ps edges from the testbench's +lines dump

The rx_err lines are tied low in the replay, and words are written only from the first one that the
demultiplexer loads after rx_logic's own reset synchroniser releases, so no count of reset words is
assumed. Words before the lane's compare window carry the settling baseline, so the lane bench
writes the first word time to compare in a ``# start_s =`` line of its file, 1.5 byte periods after
the window opens, so that the first word's older byte lies inside the window for either sign of the
skew between clk100 and the word instants, and the replay compares from there (--replay-start
overrides it). The lane bench replays its own lines at every corner (row lane_replay), and the case
replay_lane replays tests/cases/lane_replay_tt.txt, the file that the lane bench wrote at tt in a
signoff sim run on the working tree committed as 069131a. The command
``python -m makeflat.lane --replay-case FILE`` writes the same file, which keeps only the time
points on either side of a change of a line.

Results
-------

The figures below come from the logic bench of the CI run on commit 9c8a78a, which signoff ran as
``python -m makeflat.logic_bench --jobs 2`` with the model's committed parameters at tt. It printed
``failures = 0`` and ``cases = 24``, and its sixteen simulations took 336 s of CPU time and 247 s of
wall time on a machine that the run's other benches loaded.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - case
     - verdict
     - figures
   * - auto_14db
     - pass
     - trained 467.06 us after reset release (WAIT 300 us), code 7 at high gain, tap -11, level 56,
       trims +2, +1, +1 and +1, zero errors after CHECK
   * - auto_17db
     - pass
     - trained, code 7 at high gain, tap -2, level 45, LMS ended after 518 cycles. Inner eyes 8, 15,
       19, 22, 25, 27, 30, 34 for codes 0 to 7, none marked.
   * - beyond_30db
     - pass
     - cause 3 after 41,602 cycles in CTLE (time-out 41,600), 5 passes, no code change afterwards
   * - forced
     - pass
     - every code as forced with gain_low set, no change over 19,957 cycles, state IDLE
   * - frozen
     - pass
     - no change in 2000 cycles frozen in LMS, nor in 2000 cycles frozen from tracking
   * - tracking
     - pass
     - level 56 to 51 after the 30 mV step (51 expected), tap within -11 to -10 with 2 tap and 14
       level moves, trained stayed set
   * - lms_dither
     - pass
     - LMS ended on its dither test after 518 of 8192 cycles
   * - offset2_tap_held
     - pass
     - tap -20 at the end of CTLE, trims -7, +8, -9, +6 in the first pass and -7, +8, -9, +5 in the
       second
   * - inner_eye_rank
     - pass
     - inner eyes 16, 27, 30, 35, 38, 40, 44, 46 for codes 0 to 7, none marked, code 7 kept. The
       model's reference ranks code 7 best as well (the kept code at 100% of it). Code 7 is near the
       limit, and no code is judged otherwise than by the reference.
   * - level_no_result
     - pass
     - full scale 237 mV, codes 1 to 7 read 127 and code 0 reads 58
   * - negative_tap
     - pass
     - h1 of code 7 is -46.6 mV, trained tap -11
   * - zero_stream
     - pass
     - no lock, cause 3
   * - inverted_stream
     - pass
     - cause 6
   * - single_error
     - pass
     - one error counted for one flipped bit, lock held, on the reference's best code
   * - reset
     - pass
     - no unknown output in 2478 samples
   * - replay_model
     - pass
     - 0 errors in 7456 bits, on the reference's best code
   * - replay_lane
     - pass
     - 0 errors in 288 bits of tests/cases/lane_replay_tt.txt
   * - family_5db
     - pass
     - trained at high gain, code 1, tap -16, level 79, trims +2, +2, +1 and +1. Codes 2 to 7
       marked, with stored taps of -21 to -29. The reference from the member's own cursors marks the
       same codes and ranks code 1 best.
   * - tap_cancels_h1
     - pass
     - code 7, trained tap -11, h1 of -40.3 mV after the limiters (-46.6 mV before them), reference
       tap -11
   * - reset_write
     - pass
     - every write read back, after 2, 1, 0 and 0 wait states
   * - ineligible_code
     - pass
     - TAP_RATIO 196 from the first run. Code 7 marked (stored tap -11, level 57). Code 6 left
       eligible between the two tests, with 8 x 196 = 1568 against 32 x (43 + 1) = 1408 on its inner
       eye and 32 x 54 = 1728 on its stored level. Code 6 kept with an inner eye of 43 against
       code 5's 41.
   * - gain_high_14db
     - pass
     - trained with gain_low clear, code 7, tap -11, level 56
   * - short_low_gain
     - pass
     - gain_low set at cycle 1802 on code 0, trained on code 0 at low gain with tap -4, level 39 and
       trims +1. Codes 1 to 7 marked, with stored taps of -13 to -17.
   * - min_eye_tie
     - pass
     - the third pass (inner eyes 68, 69, 69, 69, 69, 69, 68 for codes 0 to 6) kept code 0 and was
       accepted at MIN_EYE 69, with LEVEL[14:8] 69. In the second training the first pass (69, 70,
       69, 70, 69, 69, 69) was rejected at MIN_EYE 71 and the search went back to code 0.

A logic that reads the live level in the eligibility test, the planted fault eligible_live_level,
fails ineligible_code (codes 6 and 7 marked where the rule marks code 7, and code 5 kept) and passes
the other 23 cases in the fault run of the same CI run, which applies the fault to a copy of the
tree.

On the 17 dB channel the stored taps are 19, 13, 10, 7, 5, 2, 0 and -2, so only code 7 has a
negative tap, far inside the limit, and no code is marked. On the 5 dB member the rule marks codes 2
to 7 and training keeps code 1, so the present parameter set exercises the rule in family_5db as
well as in ineligible_code. The reference marks code 7 of the 14 dB channel as near the limit.

On the 14 dB channel the inner eye rises with the code, and so does the main cursor after the
limiters, so this channel does not separate the inner-eye rule from the largest-level rule of DR-3.
The case shows that the kept code has the largest measured inner eye, and that the model's
reference, with the same tie of one level step in volts, ranks the same code best.

An earlier form of the dither test, which counted only code steps, never ended LMS on the 17 dB
channel, because the votes of a PRBS7 period cancelled exactly and no code stepped. The design
notes record the failure and the hold update that mended it.
