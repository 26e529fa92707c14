Training logic
==============

The training logic (rtl/, top module rx_logic) runs on clk100 at 100 MHz, one 16-bit word a cycle.
It completes the last 1:2 demultiplexing of the data and error bits, checks the data against PRBS7
or PRBS15, and trains the slicer offsets, the CTLE code, the gain stage's setting, the DFE tap and
the error-slicer level.
After reset it trains once and then holds the codes. A register block on APB sets the mode, the
time-outs and forced codes, and reports the result.

Word capture
------------

The 200 Mb/s lines change midway between clk100 edges. The byte present at the falling edge of
clk100 is the older one and the byte present at the next rising edge the newer one, and the word is
{newer, older}, so word[0] is the oldest bit and word[15] the newest. Even word positions come from
the even slicers and odd positions from the odd slicers. The error bits are captured in the same
way. The falling-edge register that holds the older byte is the only register on that edge.

PRBS checker
------------

While unlocked, the checker takes the newest 7 bits (PRBS7, x^7 + x^6 + 1) or 15 bits (PRBS15,
x^15 + x^14 + 1) of a word as the generator state and locks, unless those bits are all zero. From
then on it predicts each word from its own state and never from the received bits, so a wrong bit
is counted once. The bit order is that of the Fibonacci generator in python/makeflat/prbs.py. The
errors go into a 32-bit counter that saturates. When any 64 consecutive bits contain 16 errors, the
checker drops lock and seeds again from a later word. A change of CTRL[3] also drops lock.

The errors of a word reach the count, and a full window drops lock, on the third rising edge of
clk100 after the word is captured. The counter is cleared by reset, by a restart and at the start
of the CHECK window. Each clear lasts one cycle in every mode, so after a restart written in frozen
mode the count starts again from zero.

Training sequence
-----------------

The sequencer leaves IDLE after reset, after a restart, or when forced mode is left. Its states
follow each other in the order of the table. Tap and level are zero and the CTLE calibration
switches are closed (cal = 1) during both offset passes, because a live tap with cal set would latch
the data slicers. The inputs are switched back in for CTLE, LMS and CHECK.

.. list-table::
   :header-rows: 1
   :widths: 5 10 55 30

   * - number
     - state
     - operation
     - ends
   * - 0
     - IDLE
     - Holds the codes.
     - On reset release, restart, or leaving forced mode.
   * - 1
     - WAIT
     - Lets the input common mode settle.
     - After WAIT_CYCLES cycles.
   * - 2
     - OFFSET
     - Trims each slicer in turn at the present CTLE code.
     - After the fourth slicer, 890 cycles.
   * - 3
     - CTLE
     - Chooses the gain setting at code 0, measures the inner eye of codes 0 to 7 at that setting
       and keeps the widest eligible one.
     - After a pass whose widest eligible inner eye is at least MIN_EYE.
   * - 4
     - OFFSET2
     - Trims each slicer again at the chosen code and gain setting.
     - After the fourth slicer, 890 cycles.
   * - 5
     - LMS
     - Adapts tap and level from the values stored for the chosen code.
     - When both pass the dither test.
   * - 6
     - CHECK
     - Waits for PRBS lock, clears the error count, then checks 4096 words.
     - After 4096 words with no error and no loss of lock.
   * - 7
     - DONE
     - Sets trained. Holds the codes, or keeps adapting tap and level in tracking mode.
     - On restart or a change to forced mode.

A time-out in OFFSET, CTLE, OFFSET2, LMS or CHECK, an error during the CHECK window, or a loss of
lock during it ends training. The sequencer then returns to IDLE with train_fail set and the number
of the failing state in STATUS[10:8], and every code keeps the value it had. A channel beyond the
CTLE's reach never yields a best inner eye of at least MIN_EYE, so the search repeats until the CTLE
time-out and the cause reads 3.

Offset search
~~~~~~~~~~~~~

The slicers are trimmed in the order data even, data odd, error even, error odd. For each slicer a
successive approximation runs on the trim plus 32 in six trials. A trial sets the trim, waits 5
words for the change to pass the slicer, the demultiplexers and the registered count, and then
counts the ones of that slicer over 32 words (256 bits). A ones density above one half means that
the threshold is still too low, so the trial's bit is kept. The final trim is the smallest code at
which the density is at most one half, limited to +31. The search never uses the result of an
earlier pass.

CTLE search
~~~~~~~~~~~

For each code k from 0 to 7 the CTLE code is set, tap and level are loaded with zero, and after 4
settling words both adapt with the vote counters until they pass the dither test. A code that has
not passed it after 4096 words is measured as it stands. The tap and level at that point are stored
for the code. The tap then holds while the level alone runs down with unequal steps for 512 words,
and the final level is the inner eye of code k. If the level reaches full scale (127) at any point,
code k has no result and its inner eye reads 127.

A code that over-equalises leaves a negative first post-cursor, which the DFE then cancels with a
negative tap. Such a code is not eligible when its stored tap is negative by more than one eighth of
its stored level, both taken in volts, where the level is the LMS estimate of the main cursor
before the run-down. The two DACs have different steps, so
TAP_RATIO holds the tap step over the level step in units of 1/256, and a code is not eligible
when::

   tap < 0 and |tap| x TAP_RATIO > 32 x level

Its reset value of 138 comes from the tables characterised at tt, a tap step of 3.371 mV (212.4 mV
at code 63) over a level step of 6.249 mV (793.6 mV at code 127). The tables of the other corners
give 129.6 to 136.9, so the rule moves by at most 6% over the corners. A positive tap costs nothing,
because the DFE cancels a positive post-cursor without boosting noise or crosstalk. The test uses
the values stored for the code, which hold through the run-down, and is registered.

An ineligible code is still measured, and its inner eye stands in the eye table with EYE_CODE[15]
set, so a reader can see that it lost on the rule and not on its eye. The search keeps the first
eligible code, and a later eligible code replaces it only when its inner eye is wider by more than
one level step. The run-down ends within one step of the eye's edge, so eyes that differ by one
step are a tie, and a tie goes to the lower code. The tie only chooses the code. A pass is judged on
its widest eligible inner eye, which can be one step over the kept code's eye, and LEVEL[14:8] reads
that widest eye. When it is below MIN_EYE, or no eligible code has a result, the pass starts again
at code 0.

The tie of one step matters where the chain compresses. With the new gain stage and a strict
comparison, the 5 dB member at ss_hot read inner eyes of 86, 85 and 87 at codes 1 to 3 and kept
code 3, while the 8 dB member kept code 1, so the trained code fell once as the loss rose. With the
tie of one step the 5 dB member keeps code 1. The 14 dB channel at ss_cold then keeps code 6, whose
eye of 61 is one step under code 7's 62.

Gain setting
~~~~~~~~~~~~

The gain stage has a low-gain setting about 6 dB below its normal gain, selected by gain_low. On the
shortest members of the channel family the chain from the gain stage to the summer is deep in
compression at high gain. The main cursor then hardly grows with the code, and the eligibility rule
cannot see that the strong codes over-equalise. At ss_hot the 2 dB member trained on code 3 while
the 5 dB member trained on code 1 for that reason.

Each pass of the search starts at code 0 with gain_low clear. When code 0 has adapted, its level,
which follows the main cursor, is compared with the knee in GAIN[7:0]. If the level is at or above
the knee, the sequencer sets gain_low, loads tap and level with zero and adapts code 0 again before
its run-down, and the rest of the pass runs at low gain. A level at full scale counts as above the
knee. If the level is below the knee, the pass stays at high gain and code 0 runs down as it stands.
All codes of a pass are therefore compared at the same setting, and the eye table holds the low-gain
result of code 0 when the pass switched. A pass that starts again at code 0 clears gain_low and
decides again. The setting of the accepted pass holds through OFFSET2, LMS, CHECK and DONE, and
CODES[7] reads it. The first offset pass trims at high gain, where the search starts. A knee above
127 keeps every pass at high gain.

The reset value of 84 lies midway between the two code-0 levels that bound it in the table below.
The 2 dB member must switch at ss_hot and ss_cold, with levels of 88 and 89. The 5 dB member must not
switch at ss_cold, where it reaches 79, because the family's span of trained codes there would drop
to 3. No member of 8 dB or more comes near the knee. The levels were read from the first CTLE pass
of training on the parameter sets committed for the four corners, each member fed as the model bench
feeds it, at high gain and with the default registers.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - member
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 2 dB
     - 78
     - 88
     - 89
     - 73
   * - 5 dB
     - 66
     - 76
     - 79
     - 62
   * - 8 dB
     - 54
     - 64
     - 68
     - 51
   * - 11 dB
     - 44
     - 52
     - 57
     - 42
   * - 14 dB
     - 36
     - 42
     - 46
     - 34
   * - 17 dB
     - 29
     - 34
     - 39
     - 27

With the reset value only the 2 dB member at ss_hot and ss_cold trains at low gain. Each side of the
knee keeps a margin of 5 level codes, about 31 mV at tt.

Adaptation
----------

For each bit n of a word whose data bit d[n] is 1, the error bit e[n] gives a level vote of +1 when
e[n] = 1 and -1 otherwise, and a tap vote of +1 when e[n] equals d[n-1] and -1 otherwise, so every
one casts one vote for each code. The votes of a word are summed and wait one word in a register.

Tap and level each have an up/down counter of their votes, and every update of a counter is either
a step or a hold. When the counter reaches +16 or -16, the code steps by one in that direction and
the counter clears. When 64 votes have gone into the counter since its last update without reaching
+16 or -16, the counter clears and the code holds. A step wins over a hold in the same word, and
votes beyond either limit in the word of an update are dropped. The tap stays within -63 to +63 and
the level within 0 to 127, and a step held at the end of the range still counts as an update.

The dither test passes when tap and level have each made 64 consecutive updates, steps and holds
alike, in which the code stays within two steps of the code at the start of the window (a band of
up to five codes). An update that takes the code outside that band starts a new window at the
present code, and that update does not count in the new window. A sign-sign loop on clustered
residual ISI wanders by a code or two each way, and a band about the start lets it pass where a span
of two codes would not. A code whose votes cancel passes on holds alone, after about 512 words at
eight ones a word. Note that without noise the votes of a PRBS7 period cancel wherever the level
lies in a gap between clusters of ones, so a hold means only that the votes no longer move the code,
not that the code sits at the centre of the gap.

In the run-down the level is kept in 1/256 of a code. Each one above the level adds 1 and each one
below it subtracts 255, so the level settles where 1/256 of the ones fall below it. All ones of a
word see the same level, so a word lowers the level by one code at most. Without that limit a word
with several ones below a tight cloud of ones would throw the level several codes under it.

Modes
-----

CTRL[1:0] sets the mode, which takes effect on the word after the write.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - CTRL[1:0]
     - mode
     - behaviour
   * - 0
     - auto-train
     - Trains after reset, after a restart and after leaving forced mode, then holds the codes.
   * - 1
     - forced
     - Every code comes from the FORCE registers, gain_low from GAIN[8], and cal is 0. The
       sequencer sits in IDLE with trained, train_fail and the cause clear. Leaving forced mode for
       auto-train or tracking starts training from WAIT.
   * - 2
     - frozen
     - The sequencer, its counters and the adaptation stop in whatever state they are in, and every
       code, the gain setting and cal hold. A load of tap and level or a start of the offset search
       due in the first cycle of a state waits until the freeze ends. The PRBS checker keeps
       running. Returning to auto-train or tracking resumes from the same point.
   * - 3
     - tracking
     - As auto-train, and in DONE the vote counters keep adapting tap and level while trained stays
       set. The gain setting holds.

Writing 1 to CTRL[2] moves the sequencer to WAIT from any state and clears trained, train_fail, the
cause and the error count. The codes change only when the following passes change them. In forced
mode the restart is ignored, and in frozen mode the sequencer waits in WAIT until the mode changes
while the error count runs on from zero. A restart in frozen mode therefore starts a count of errors
on the held codes without training.

Time-outs and defaults
----------------------

Each time-out counts the cycles spent in its state and fires once they reach 16 times its register.
The comparison is registered, so a state ends 2 cycles after that count, and a register of 0 ends
its state after 2 cycles. WAIT lasts WAIT_CYCLES cycles, and at least 2. A freeze stops every
count.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - register
     - default
     - time
     - reason
   * - WAIT_CYCLES
     - 30000
     - 300 us
     - The termination centre tap settles within 231 us at ss_cold (rx_input bench, CI run on c9ca13b).
   * - TIMEOUT_OFFSET
     - 128
     - 20.5 us
     - A pass takes 890 cycles.
   * - TIMEOUT_CTLE
     - 2600
     - 416 us
     - One pass with every code at its adaptation limit and code 0 adapted again at low gain takes
       40,996 cycles, so every channel finishes its first pass, and a channel without an open eye
       fails about 725 us after reset.
   * - TIMEOUT_LMS
     - 512
     - 82 us
     - Twice the adaptation limit of one CTLE code.
   * - TIMEOUT_CHECK
     - 512
     - 82 us
     - The 4096 checked words with as long again to reach lock.
   * - MIN_EYE
     - 8
     - about 31 mV
     - At about 6.2 mV a level code at tt (790 mV full scale), 8 codes are about 50 mV of inner
       half eye, well above the half of the specification's 60 mV vertical eye, while the 30 dB
       model channel reaches at most 7 codes at any CTLE code.

With these defaults no training, successful or not, lasts longer than WAIT and every time-out
together, about 92,100 cycles or 921 us after reset. This is within the specification's stretch
row of 1 ms.

Registers
---------

paddr is the register number. Reads of unused numbers return 0, and writes to them or to read-only
registers have no effect. pready is low while the synchronised reset holds the registers and high
otherwise, so a transfer issued at reset release waits and is not lost. Trims and the tap are in
sign and magnitude, as at the ports.

The register map, with the fields and reset value of every register, is given in the datasheet,
Registers. The fields of the gain setting are below.

.. list-table::
   :header-rows: 1
   :widths: 9 10 8 9 64

   * - address
     - name
     - access
     - reset
     - field
   * - 0x0E
     - GAIN
     - rw
     - 84
     - [7:0] knee, the code-0 level at or above which the CTLE search switches to low gain. A value
       above 127 keeps high gain. [8] gain_low in forced mode.
   * - 0x10
     - CODES
     - ro
     -
     - [7] gain_low, the trained gain setting (1 for low gain), beside [2:0] ctle_code and [14:8]
       dfe_tap.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 7 7 58

   * - port
     - dir
     - width
     - meaning
   * - clk100
     - in
     - 1
     - Word clock, the only clock.
   * - rst_n
     - in
     - 1
     - Active low. Asserts asynchronously and releases on the second rising edge of clk100.
   * - rx_data
     - in
     - 8
     - Data bits at 200 Mb/s. rx_data[2k] is even bit k, rx_data[2k+1] the odd bit after it.
   * - rx_err
     - in
     - 8
     - Error-slicer bits, same map.
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB on clk100.
   * - paddr
     - in
     - 6
     - Register number.
   * - pwdata
     - in
     - 16
     - Write data.
   * - prdata
     - out
     - 16
     - Read data, a combinational decode of paddr.
   * - pready
     - out
     - 1
     - Low while the synchronised reset holds the registers, high otherwise.
   * - word
     - out
     - 16
     - Received word, word[0] the oldest bit.
   * - ctle_code
     - out
     - 3
     - CTLE code.
   * - gain_low
     - out
     - 1
     - Gain stage setting, 1 for low gain.
   * - dfe_tap
     - out
     - 7
     - Tap, [6] = 1 negative, [5:0] magnitude. A positive tap cancels a positive first post-cursor.
   * - dlev
     - out
     - 7
     - Error-slicer level code, 0 to 127.
   * - trim_d_even, trim_d_odd, trim_e_even, trim_e_odd
     - out
     - 6 each
     - Offset trims, [5] = 1 negative, [4:0] magnitude. A positive trim raises the threshold.
   * - cal
     - out
     - 1
     - CTLE calibration switches, set during the offset passes.
   * - trained, train_fail
     - out
     - 1 each
     - Status flags, also in STATUS.

Synthesis and tests
-------------------

The RTL keeps to the subset that Icarus Verilog (-g2012), the read_slang front end of yosys and
yosys's own read_verilog -sv accept. ``make rtl-check`` reads every file in rtl/ with read_slang,
runs a generic synthesis, and fails on any problem found by check, on any latch, and on any register
clocked by a net other than clk100. tests/test_rtl.py runs the same check and the Icarus
testbenches in tests/rtl/.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - testbench
     - cases
   * - reset_tb
     - No output is x or z during 20 cycles of reset and 600 cycles after it, with every register
       number read over APB. Four more resets each take a write of WAIT_CYCLES whose access phase
       starts at rising edge 1, 2, 3 or 4 after rst_n rises, from an APB master that waits for
       pready. Each write must read back, after 2, 1, 0 and 0 wait states.
   * - demux_tb
     - 24 words equal {newer byte, older byte} of the lines, bit 0 the oldest.
   * - prbs_checker_tb
     - Lock on PRBS7 and PRBS15 streams written by makeflat.prbs, no lock on zeros, one flipped bit
       counted once (also late in a word), 15 errors in 64 bits keep lock, 16 errors in 64 bits that
       straddle word boundaries drop it, 16 errors over 65 bits keep it, an inverted stream and a
       wrong polynomial never run clean, clear and saturation of the count.
   * - adapt_units_tb
     - The vote counter steps only at +16 or -16 and then starts from zero, holds on the 64th vote
       without a step and then starts from zero, lets a step win over a hold in the same word and
       never steps on alternating votes. The dither test settles on the 64th update within two steps
       of the start, starts again at the present code three steps away, never settles on a code that
       wanders three steps each way or on a ramp, and settles on holds alone. Votes of exactly
       alternating sign, fed from the counter into the dither test, settle it on the 64th hold.
   * - sequencer_tb
     - Training on an ideal front end written in the testbench (not the real-number model), then
       tracking, holding, forced codes, frozen in LMS, a CHECK failure, a CTLE time-out,
       training without noise, in which LMS passes the dither test on holds without a step, a
       search in which the two widest eyes need too negative a tap, three cases of the gain
       setting, a restart in frozen mode with injected errors, a freeze on the first OFFSET cycle
       and a pass at the MIN_EYE boundary.

The ideal front end of sequencer_tb sends PRBS7 through a pulse of one main cursor, a first
post-cursor of -30 mV and a second post-cursor of 20 mV times (k - 5) at code k, adds triangular
noise of +/-24 mV and has fixed slicer offsets. Its main cursor falls from 320 mV at code 0 by 4 mV
a code, so the largest level would pick code 0 while the widest inner eye is at code 5. One run with
the default registers gave the cycle counts below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - state
     - cycles
     - note
   * - reset release to WAIT
     - 4
     - Two of them in the reset synchroniser.
   * - WAIT
     - 30,000
     - WAIT_CYCLES.
   * - OFFSET
     - 890
     - Fixed.
   * - CTLE
     - 10,806
     - Every code passed the dither test, after 660 to 1,131 words.
   * - OFFSET2
     - 890
     - Fixed.
   * - LMS
     - 496
     - Data dependent.
   * - CHECK
     - 4,097
     - The checker was already locked.
   * - total
     - 47,183
     - 472 us from reset release. Code 5 was chosen, the tap settled at -9 (-28.8 mV).

The inner eyes of codes 0 to 7 read 49, 53, 56, 60, 64, 69, 63 and 56 level codes.

The noiseless case sets the second post-cursor to 20 mV at every code and the first to -32 mV. The
ones then form four clusters, and with the level in the gap at the main cursor every tap and level
vote of a PRBS7 period cancels. Code 0 was chosen with tap -9 and level 77, and LMS made no step and
passed the dither test on holds after 518 cycles. A counter without the hold never updates in this
case, so LMS ends in its time-out.

The eligibility case writes TAP_RATIO = 205, the testbench's 3.2 mV tap step over its 4 mV level
step. The main cursor rises from 240 mV at code 0 by 10 mV a code, the second post-cursor is zero,
and the first is -20 mV at codes 0 to 5 and -50 mV at codes 6 and 7. The inner eyes read 54, 56, 59,
61, 63, 66, 68 and 71, EYE_CODE[15] marked codes 6 and 7 alone, and code 5 was kept. Its code-0
level of about 60 codes stays below the default knee, so gain_low stayed clear.

The ideal front end halves every cursor when gain_low is set. The same channel with the knee written
to 50 set gain_low once, in CTLE at code 0, and trained code 4 at low gain with inner eyes of 24, 24,
27, 27, 29, 30, 31 and 33 (code 5 is one step wider, a tie), and CODES[7] read 1. With MIN_EYE = 127 no pass is accepted, and over the
five passes before the CTLE time-out gain_low rose five times, each time at code 0, and fell at each
new pass. In forced
mode GAIN[8] reached gain_low at the next word, both set and clear.

The frozen cases train the first case's channel again with a wait of 100 cycles. In the first, the
front end inverts one data bit in every fourth byte after the decision feedback, so the checker
counts one error every second word without losing lock. Frozen in DONE, the count read 499 after
1000 cycles. A restart written in frozen mode left the sequencer in WAIT, and the count read 500
after 1007 cycles and 1001 after 1002 more. The second case writes frozen so that the mode changes
on the edge that ends WAIT. For 2000 frozen cycles the offset search did not start, and cal, tap,
level and every trim held. After the resume the search started once, OFFSET ended 893 cycles after
the resume write, and the trims read -3, +6, -11 and +21, each within one code of its offset.

The MIN_EYE case sets main cursors of 300 mV at even codes and 304 mV at odd codes 1 to 5, one level
step apart, and 160 mV at code 7, with a first post-cursor of -20 mV. With MIN_EYE first at 127, the
testbench reads the eye table while code 7 adapts and waits for a pass whose kept code is one step
under the widest eligible eye. It then writes that eye to MIN_EYE before the pass ends. Inner eyes of
69, 70, 69, 69, 69, 69 and 69 at codes 0 to 6 kept code 0, and at MIN_EYE 70 the pass was accepted
on code 0 with LEVEL[14:8] reading 70. In a second training a pass of 69, 70, 69, 70, 69, 70 and 69
was rejected at MIN_EYE 71.
