Datasheet
=========

makeflat is a 1.6 Gb/s NRZ receiver slice for a backplane SerDes on SKY130 at 1.8 V. The
differential input is terminated in 50 ohm per side behind a 200 fF pad and its ESD diodes, then
equalised by a source-degenerated CTLE of eight codes and amplified by a resistively loaded gain
stage. Two half-rate summers add a one-tap DFE correction, and four StrongARM slicers with offset
trim (a data and an error slicer on each half) sample at 800 MHz. TSPC 1:4 demultiplexers bring the
bits down to 200 Mb/s for the training logic, which runs at 100 MHz, assembles a 16-bit word, checks
PRBS7 or PRBS15 and trains the slicer trims, the CTLE code, the DFE tap and the error-slicer level.
A real-number model in SystemVerilog stands for the lane in training and in long runs.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - condition
     - value
   * - supply
     - VDD from 1.71 V to 1.89 V, 1.80 V typical
   * - temperature
     - -40 C to 105 C
   * - data rate
     - 1.6 Gb/s NRZ (625 ps a bit)
   * - sampling clock
     - 800 MHz, two complementary phases on ck_p and ck_n at CMOS levels, supplied by the chip
   * - bias
     - 100 uA sourced into ibias_in, supplied by the chip
   * - word clock
     - clk100 at 100 MHz, divided by 8 from the sampling clock inside the lane
   * - transmitter
     - 1.0 Vppd into 100 ohm (2.0 Vppd open circuit), 50 ohm per side, 60 ps edges, 200 fF pad
   * - coupling
     - 100 nF per side on the board, input common mode set by the termination centre tap
   * - channel
     - The project's own differential RLGC ladder of an FR-4 backplane trace with two connector
       vias, skin and dielectric loss, 14 dB of loss at 800 MHz
   * - pattern
     - PRBS7, or PRBS15 selected in the checker

In every figure below the clocks, the bias current and the transmitter come from the lane bench,
which drives the clock pins through 50 ohm with 50 ps edges. The bench also places the 100 nF
coupling capacitors and loads each logic input with 5 fF.

Corners
-------

Rows are judged at the four corners below unless a row names fewer. The specification's slow corner
is ss_hot, and ss_cold holds the input stage's headroom at the highest threshold voltage. The
fixed-seed mismatch run has 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - name
     - process
     - VDD
     - temperature
     - R and C
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_hot
     - ss
     - 1.71 V
     - 105 C
     - high
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C
     - low

Pins of the analog lane
-----------------------

The lane is the SPICE subcircuit rx_lane. A bus is one pin per bit with the bit number appended,
most significant bit first (ctle_code2, ctle_code1, ctle_code0). The code pins take CMOS levels and
connect to the logic's ports of the same name.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - name
     - direction
     - width
     - meaning
   * - pad_p, pad_n
     - input
     - 1 each
     - Receiver input at the pads, AC coupled on the board.
   * - ck_p, ck_n
     - input
     - 1 each
     - Complementary 800 MHz clock. ck_p clocks the even half and the divider.
   * - rst
     - input
     - 1
     - Clock divider reset, active high.
   * - ibias_in
     - input
     - 1
     - Bias current of 100 uA, mirrored to every tail and DAC.
   * - cal
     - input
     - 1
     - Disconnects the CTLE inputs from the pads and ties them to the centre tap.
   * - gain_low
     - input
     - 1
     - Low-gain setting of the gain stage, about 6 dB below its normal gain, when high.
   * - ctle_code2 to ctle_code0
     - input
     - 3
     - CTLE code, 0 flat to 7 the most boost.
   * - dfe_tap6 to dfe_tap0
     - input
     - 7
     - DFE tap in sign and magnitude, bit 6 set for a negative tap.
   * - dlev6 to dlev0
     - input
     - 7
     - Level of both error slicers, unsigned.
   * - trim_d_even5 to trim_d_even0, and likewise trim_d_odd, trim_e_even, trim_e_odd
     - input
     - 6 each
     - Offset trim of each slicer in sign and magnitude, bit 5 set for a negative trim.
   * - rx_data7 to rx_data0
     - output
     - 8
     - Data bits at 200 Mb/s, changing on the rising edge of the internal 200 MHz clock.
   * - rx_err7 to rx_err0
     - output
     - 8
     - Error-slicer bits, in the order of rx_data.
   * - clk100
     - output
     - 1
     - Word clock for the logic.
   * - VDD, VSS
     - supply
     - 1 each
     - Supply and ground.

On rx_data, bit 2k is even bit k and bit 2k+1 the odd bit that follows it, so rx_data0 is the oldest
bit of the byte.

A high gain_low closes a pfet switch that joins two resistors across the gain stage's outputs. This
lowers the stage's DC gain by 6.4 dB at tt, 6.2 dB at ss_hot, 5.3 dB at ss_cold and 6.4 dB at
ff_cold. The open switch still loads the outputs, so the -3 dB frequency at high gain is 6.40 GHz at
tt and 5.29 GHz at ss_hot, against 7.25 GHz and 6.07 GHz for the stage without the shunt. At tt the
differential input at 1 dB of compression is 307 mV at high gain and 282 mV at low gain. These
figures come from the gain stage's AC design bench (benches/design/gain_stage_ac.sp), run with
ngspice at each corner on the tree committed as 069131a, whose circuits are those of 9a6b92a.

Ports of the logic
------------------

The logic is the SystemVerilog module rx_logic. It has one clock domain, clk100, and its register
bus is APB on that clock, so the integrating chip must synchronise its bus to clk100.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 54

   * - name
     - direction
     - width
     - meaning
   * - clk100
     - input
     - 1
     - 100 MHz word clock from the lane.
   * - rst_n
     - input
     - 1
     - Reset, active low. It asserts asynchronously and releases synchronously.
   * - rx_data
     - input
     - 8
     - Data lines from the lane.
   * - rx_err
     - input
     - 8
     - Error lines from the lane.
   * - psel
     - input
     - 1
     - APB select.
   * - penable
     - input
     - 1
     - APB enable.
   * - pwrite
     - input
     - 1
     - APB write, low for a read.
   * - paddr
     - input
     - 6
     - Register address.
   * - pwdata
     - input
     - 16
     - Data to be written.
   * - prdata
     - output
     - 16
     - Data read from the addressed register.
   * - pready
     - output
     - 1
     - Low while the synchronised reset holds the registers, high otherwise, so a transfer issued
       at reset release waits.
   * - word
     - output
     - 16
     - Received word, with the oldest bit in bit 0.
   * - ctle_code
     - output
     - 3
     - CTLE code to the lane.
   * - gain_low
     - output
     - 1
     - Gain setting to the lane, high for low gain.
   * - dfe_tap
     - output
     - 7
     - DFE tap to the lane, in sign and magnitude.
   * - dlev
     - output
     - 7
     - Error-slicer level to the lane.
   * - trim_d_even, trim_d_odd
     - output
     - 6 each
     - Trims of the data slicers, in sign and magnitude.
   * - trim_e_even, trim_e_odd
     - output
     - 6 each
     - Trims of the error slicers, in sign and magnitude.
   * - cal
     - output
     - 1
     - Drives the lane's cal pin. It is high during both offset passes.
   * - trained
     - output
     - 1
     - Training has completed and the codes hold.
   * - train_fail
     - output
     - 1
     - Training stopped on a time-out or a failed check.

Registers
---------

The address is the value of paddr, and trims and the tap are held in sign and magnitude. A transfer
waits, with pready low, while the logic's synchronised reset still holds the registers, which is
until the second rising edge of clk100 after rst_n rises.

.. list-table::
   :header-rows: 1
   :widths: 7 16 7 9 61

   * - address
     - name
     - access
     - reset
     - meaning
   * - 0x00
     - CTRL
     - rw
     - 0x0000
     - [1:0] mode (0 auto-train, 1 forced, 2 frozen, 3 tracking). [2] restart, write 1 (reads 0).
       [3] prbs15 (0 PRBS7, 1 PRBS15).
   * - 0x01
     - STATUS
     - ro
     -
     - [0] trained, [1] train_fail, [2] PRBS lock, [6:4] present state, [10:8] fail cause.
   * - 0x02
     - WAIT_CYCLES
     - rw
     - 30000
     - clk100 cycles in WAIT.
   * - 0x03
     - TIMEOUT_OFFSET
     - rw
     - 128
     - Time-out of each offset pass, in units of 16 cycles.
   * - 0x04
     - TIMEOUT_CTLE
     - rw
     - 2600
     - Time-out of CTLE over all its passes, in units of 16 cycles.
   * - 0x05
     - TIMEOUT_LMS
     - rw
     - 512
     - Time-out of LMS, in units of 16 cycles.
   * - 0x06
     - TIMEOUT_CHECK
     - rw
     - 512
     - Time-out of CHECK, in units of 16 cycles.
   * - 0x07
     - MIN_EYE
     - rw
     - 8
     - [6:0] smallest accepted best inner eye, in level codes.
   * - 0x08
     - FORCE_CTLE
     - rw
     - 0
     - [2:0] CTLE code in forced mode.
   * - 0x09
     - FORCE_TAP
     - rw
     - 0
     - [6:0] tap in forced mode.
   * - 0x0A
     - FORCE_LEVEL
     - rw
     - 0
     - [6:0] level in forced mode.
   * - 0x0B
     - FORCE_TRIM_D
     - rw
     - 0
     - [5:0] trim_d_even, [13:8] trim_d_odd in forced mode.
   * - 0x0C
     - FORCE_TRIM_E
     - rw
     - 0
     - [5:0] trim_e_even, [13:8] trim_e_odd in forced mode.
   * - 0x0D
     - TAP_RATIO
     - rw
     - 138
     - [7:0] tap step over level step, in units of 1/256. A code is not eligible in the CTLE
       search when its tap is negative and the tap's magnitude times TAP_RATIO exceeds 32 times
       its level. The reset value is the ratio of the tables characterised at tt (3.371 mV over
       6.249 mV).
   * - 0x0E
     - GAIN
     - rw
     - 84
     - [7:0] knee, the level of code 0 at or above which the CTLE search runs at low gain (a value
       above 127 keeps high gain). [8] gain_low in forced mode.
   * - 0x10
     - CODES
     - ro
     -
     - [2:0] ctle_code, [7] gain_low, [14:8] dfe_tap.
   * - 0x11
     - LEVEL
     - ro
     -
     - [6:0] dlev, [14:8] widest eligible inner eye of the last completed CTLE pass, the eye that
       is compared with MIN_EYE (0 before the first pass, or when no code had a result). It can be
       one level step wider than the kept code's eye, because a tie goes to the lower code.
   * - 0x12
     - TRIM_D
     - ro
     -
     - [5:0] trim_d_even, [13:8] trim_d_odd.
   * - 0x13
     - TRIM_E
     - ro
     -
     - [5:0] trim_e_even, [13:8] trim_e_odd.
   * - 0x14
     - ERRORS_LOW
     - ro
     -
     - PRBS error count [15:0].
   * - 0x15
     - ERRORS_HIGH
     - ro
     -
     - PRBS error count [31:16]. Both halves are read live, so a consistent count is read as high,
       low, high.
   * - 0x16
     - EYE_CODE
     - rw
     - 0
     - Write [2:0] to select code k. Reads [2:0] k, [14:8] the latest inner eye of code k (127
       for no result or not yet measured, which is also the reset value) and [15] set when code k
       was not eligible for its negative tap.

The behaviour of the registers is described in Training logic, Registers.

Modes
-----

The mode is written to CTRL[1:0] and takes effect at the next word.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - CTRL[1:0]
     - mode
     - operation
   * - 0
     - auto-train
     - Training runs after reset or a restart, and the codes then hold. This is the reset mode.
   * - 1
     - forced
     - The codes and trims come from the FORCE registers, cal is low and nothing adapts.
   * - 2
     - frozen
     - Training and adaptation stop where they are and every code holds. The PRBS checker keeps
       counting.
   * - 3
     - tracking
     - Training runs as in auto-train, and the tap and the level keep adapting once trained is set.

In auto-train and tracking the CTLE search keeps the eligible code with the widest inner eye. A later
code replaces the kept one only when its inner eye is wider by more than one level step, so a tie
goes to the lower code. A code is not eligible when its trained tap is negative by more than one
eighth of its trained level, so that a code which over-equalises the channel is not kept, and
EYE_CODE[15] marks such a code.

Training sequence
-----------------

After reset the sequencer passes through the states below in order. A time-out, an error in the
CHECK window or a loss of lock during it sets train_fail, writes the state to STATUS[10:8] and leaves
every code unchanged. A channel beyond the CTLE's reach therefore ends in the CTLE time-out with a
cause of 3. Each time-out register counts in units of 16 clk100 cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 8 46 18 16

   * - state
     - STATUS[6:4]
     - action
     - time-out register
     - default
   * - IDLE
     - 0
     - Holds the codes. Left on reset release, on a restart or on leaving forced mode.
     - none
     -
   * - WAIT
     - 1
     - Lets the input common mode settle.
     - WAIT_CYCLES (its length)
     - 300 us
   * - OFFSET
     - 2
     - Trims the four slicers in turn with cal high, tap and level at zero.
     - TIMEOUT_OFFSET
     - 20.5 us
   * - CTLE
     - 3
     - Adapts tap and level at each code, at low gain when the level of code 0 reaches the knee,
       and keeps the eligible code of the widest inner eye.
     - TIMEOUT_CTLE
     - 416 us
   * - OFFSET2
     - 4
     - Trims the slicers again at the chosen code.
     - TIMEOUT_OFFSET
     - 20.5 us
   * - LMS
     - 5
     - Adapts tap and level by sign-sign LMS until both settle.
     - TIMEOUT_LMS
     - 82 us
   * - CHECK
     - 6
     - Locks the PRBS checker and counts errors over 4096 words.
     - TIMEOUT_CHECK
     - 82 us
   * - DONE
     - 7
     - Sets trained and holds the codes, or keeps adapting in tracking mode.
     - none
     -

Electrical characteristics
--------------------------

Every figure in this section comes from one run of ``.ci/run`` on commit 9c8a78a, in a clean clone
with an empty HOME, which took 3973 s of wall time and 289.8 CPU minutes on 8 cores. That is over
the aim of 180 CPU minutes by 110 minutes, and the five transistor-lane runs took 131 CPU minutes of
it. In that run ``signoff run`` ended SIGNOFF PASS on both the CTLE's own configuration and the
lane's, whose spec check passed all 39 items, and all six planted faults were caught. What remains
open is listed in signoff/pending, which held seven findings of the design review in that run. It now also holds four items found by that run and the work around it: the CI time, the model's agreement on the 2 dB member against the project's aim of 10%, the fitted channel's cost in make user-lane, and the Touchstone case that starts at 50 MHz. The
run column gives the commit and the bench that printed the figure. A worst figure is given with
the corner at which it fell.

The CTLE is simulated from its layout, drawn in Magic and extracted with capacitance only, and every
other block from its schematic netlist. Model figures come from the real-number model with its
parameters characterised from those netlists at the same corner, and the codes are those that the
training logic found on the model at that corner. Note that the sign-off report of the lane's
configuration marks its rows as met on the schematic, because a configuration of kind models
extracts nothing itself. The cell netlists in the run folders show the extracted CTLE in every bench
that contains the CTLE. The transistor lane integrates with the trapezoidal rule at a 10 ps maximum
step, which a convergence run chose, and halving that step moved its eye by at most 0.6% and its
model agreement by at most 0.6 points (design notes, Integration setting of the lane).

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 14 12 18 10

   * - row
     - quantity
     - limit
     - figure
     - corners
     - source
     - run
   * - prbs_typical
     - PRBS7 bit errors at 1.6 Gb/s over the 14 dB channel, trained codes
     - at most 0 bits
     - 0 in 256 bits
     - tt
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - prbs_corners
     - PRBS7 bit errors as above, every corner
     - at most 0 bits
     - 0 in 256 bits at each corner
     - all four
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - prbs_bits
     - bits compared with those sent
     - at least 254
     - 256 at each corner
     - all four
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - eye_height
     - vertical eye, differential, at the data-slicer input
     - at least 60 mV
     - 729.4 mV
     - ss_hot
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - energy
     - receive energy, clock buffers included, logic excluded
     - at most 25 pJ/bit
     - 14.7 pJ/bit
     - tt
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - model_agreement
     - model eye height against the transistor eye height, same codes and bits
     - at most 20%
     - 8.34% (2.74% to 8.34%)
     - all four, worst ff_cold
     - model against the transistor lane
     - 9c8a78a, lane
   * - ctle_boost_lowest_code
     - CTLE gain at 800 MHz over DC, code 0
     - at most 2 dB
     - 0.68 dB
     - ss_hot
     - extracted CTLE, gain stage load schematic
     - 9c8a78a, ctle_ac
   * - ctle_boost_highest_code
     - CTLE gain at 800 MHz over DC, code 7
     - at least 6 dB
     - 11.1 dB
     - ss_hot
     - extracted CTLE, gain stage load schematic
     - 9c8a78a, ctle_ac
   * - return_loss
     - differential return loss at the pad, 10 MHz to 1.6 GHz, untrimmed termination
     - at least 12 dB
     - 17.8 dB (17.8 dB to 20.2 dB)
     - all four, worst ff_cold
     - extracted CTLE, pad and termination schematic
     - 9c8a78a, rx_input
   * - slicer_offset_trimmed
     - slicer input-referred offset after trim, worst of the mismatch run
     - at most 12 mV
     - 2.16 mV (sample 4 of 30)
     - tt
     - extracted CTLE, other blocks schematic
     - 9c8a78a, slicer_trim
   * - slicer_offset_untrimmed
     - slicer input-referred offset before trim (stretch)
     - printed, no limit
     - 0.12 mV to 52.6 mV (worst sample 14 of 30)
     - tt
     - extracted CTLE, other blocks schematic
     - 9c8a78a, slicer_trim
   * - phase_margin
     - sampling-phase margin at an estimated BER of 1e-12
     - at least 0.25 UI
     - 0.673 UI (estimate)
     - ss_hot
     - model
     - 9c8a78a, model
   * - training_time
     - auto-train from reset to trained (stretch)
     - at most 1000 us
     - 469 us (466 us to 469 us)
     - all four, worst ss_cold
     - model
     - 9c8a78a, model
   * - margin_17db
     - sampling-phase margin at an estimated BER of 1e-12 over the 17 dB channel (stretch)
     - at least 0.15 UI
     - 0.470 UI (0.470 UI to 0.642 UI, estimate)
     - all four, worst ff_cold
     - model
     - 9c8a78a, model
   * - logic_bench
     - failed checks of the self-checking logic bench
     - at most 0
     - 0
     - no corner
     - logic around the model, committed tt parameters
     - 9c8a78a, logic
   * - logic_cases
     - cases run by the logic bench
     - at least 6
     - 24
     - no corner
     - logic around the model, committed tt parameters
     - 9c8a78a, logic
   * - flow_violations
     - routing and DRC violations after the stock OpenROAD flow
     - at most 0
     - 0 (DRC, antenna, slew, capacitance and fanout)
     - no corner
     - logic on sky130hd cells, routed
     - 9c8a78a, flow
   * - setup_slack_slow
     - worst setup slack at 100 MHz with a 5% derate
     - at least 0 ns
     - 0.2390 ns
     - kit's slow corner
     - logic on sky130hd cells, routed
     - 9c8a78a, flow
   * - hold_slack_slow
     - worst hold slack with a 5% derate
     - at least 0 ns
     - 0.3154 ns
     - kit's slow corner
     - logic on sky130hd cells, routed
     - 9c8a78a, flow
   * - setup_slack_fast
     - worst setup slack at 100 MHz with a 5% derate
     - at least 0 ns
     - 2.0852 ns
     - kit's fast corner
     - logic on sky130hd cells, routed
     - 9c8a78a, flow
   * - hold_slack_fast
     - worst hold slack with a 5% derate
     - at least 0 ns
     - 0.1319 ns
     - kit's fast corner
     - logic on sky130hd cells, routed
     - 9c8a78a, flow
   * - flow_derate
     - on-chip variation derate, early and late, in the slack figures
     - at least 5%
     - 5%
     - kit's slow and fast corners
     - logic on sky130hd cells, routed
     - 9c8a78a, flow

Three rows are stretch rows, which are printed and gate nothing. training_time and margin_17db are
met at every corner, and slicer_offset_untrimmed has no limit. The lane draws 13.1 mA from VDD at
tt, clock buffers included.

Rows of the project
~~~~~~~~~~~~~~~~~~~

These rows are the project's own, held as binding rows beside those of the specification. The last
one belongs to the CTLE's own configuration, which also found no DRC violation, matched 54 devices
and 12 ports in LVS, and extracted 558 fF of wiring capacitance on a block of 7385 um^2. The
lane_short bench runs the transistor lane over the 2 dB member of the channel family at ss_cold, on
code 1 at low gain, tap -11, level 61 and trims of +1, which training found on the model there. It
integrates with the same setting as the 14 dB lane (trapezoidal, 10 ps maximum step), which a
convergence run chose for every lane bench.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 12 12 18 10

   * - row
     - description
     - limit
     - figure
     - corners
     - source
     - run
   * - level_headroom
     - error-slicer level full scale over the main cursor at the summer output, trained code
     - at least 1.3
     - 1.65 (1.65 to 2.64)
     - all four, worst ss_cold
     - model parameters from the extracted CTLE and schematics
     - 9c8a78a, model
   * - ctle_step_min
     - smallest step of boost at 800 MHz between neighbouring codes 1 to 7
     - at least 0.5 dB
     - 0.64 dB
     - all four, worst ss_hot
     - extracted CTLE
     - 9c8a78a, ctle_block
   * - ctle_step_max
     - largest step of boost at 800 MHz between neighbouring codes 1 to 7
     - at most 1.5 dB
     - 1.24 dB
     - all four, worst ss_cold
     - extracted CTLE
     - 9c8a78a, ctle_block
   * - ctle_a0_spread
     - spread of the DC gain over the eight codes, CTLE alone
     - at most 1.5 dB
     - 1.23 dB
     - all four, worst ss_cold
     - extracted CTLE
     - 9c8a78a, ctle_block
   * - ctle_bank_dc_path
     - largest DC resistance from a selected bank node to VSS
     - at most 100 kohm
     - 4.66 kohm
     - all four, worst ss_hot
     - extracted CTLE
     - 9c8a78a, ctle_block
   * - ctle_switch_ron
     - on-resistance of the code[2] bank switch, all units selected
     - at most 60 ohm
     - 22.3 ohm
     - ss_cold
     - extracted CTLE
     - 9c8a78a, ctle_block
   * - vcm_settle
     - termination centre tap within 5 mV of its final value after power-up
     - at most 300 us
     - 231 us
     - ss_cold
     - extracted CTLE, pad and termination schematic
     - 9c8a78a, rx_input
   * - dfe_loop_slack
     - one UI less the DFE loop delay, skew and aperture
     - at least 0 ps
     - 103 ps (103 ps to 289 ps)
     - all four, worst ss_hot
     - schematic
     - 9c8a78a, dfe_loop
   * - lane_baseline
     - differential pad baseline when the compare window opens
     - at most 5 mV
     - 0.48 mV (0.44 mV to 0.48 mV)
     - all four, worst tt
     - transistors, extracted CTLE, other blocks schematic
     - 9c8a78a, lane
   * - demux_order
     - bits out of place after the fixed word map
     - at most 0 bits
     - 0 in 224 bits at each corner
     - all four
     - schematic
     - 9c8a78a, demux
   * - lane_replay
     - lane lines replayed through the logic, word bits against those sent
     - at most 0 bits
     - 0 in 240 bits at each corner
     - all four
     - transistor lane as for prbs_corners, then the logic
     - 9c8a78a, lane
   * - family_untrained
     - members of the channel family (2, 5, 8, 11, 14 and 17 dB) on which auto-train did not end
       trained
     - at most 0
     - 0 at each corner
     - all four
     - model
     - 9c8a78a, model
   * - family_code_falls
     - times the trained CTLE code falls from one member of the family to the next longer one
     - at most 0
     - 0 at each corner
     - all four
     - model
     - 9c8a78a, model
   * - family_code_span
     - distinct CTLE codes trained over the family
     - at least 4
     - 4 (4 to 5)
     - all four, worst tt, ss_cold and ff_cold
     - model
     - 9c8a78a, model
   * - family_margin
     - smallest sampling-phase margin at an estimated BER of 1e-12 over the members from 2 dB to
       14 dB, trained codes
     - at least 0.25 UI
     - 0.569 UI (0.569 UI to 0.685 UI, estimate)
     - all four, worst ff_cold
     - model
     - 9c8a78a, model
   * - family_overequalised
     - members whose h1 over h0 at the summer output, at the trained code, is below -0.15
     - at most 0
     - 0 at each corner
     - all four
     - model
     - 9c8a78a, model
   * - prbs_short
     - PRBS7 bit errors at 1.6 Gb/s over the 2 dB member of the family, codes trained on the model
     - at most 0 bits
     - 0 in 256 bits
     - ss_cold
     - transistors over the 2 dB member, extracted CTLE, other blocks schematic
     - 9c8a78a, lane_short
   * - prbs_short_bits
     - bits compared with those sent in the short-channel run
     - at least 254
     - 256
     - ss_cold
     - transistors over the 2 dB member, extracted CTLE, other blocks schematic
     - 9c8a78a, lane_short
   * - model_agreement_short
     - model eye height against the transistor eye height over the 2 dB member, same codes and bits
     - at most 20%
     - 10.68%
     - ss_cold
     - model against the short-channel transistor lane
     - 9c8a78a, lane_short
   * - lane_replay_short
     - short-channel lane lines replayed through the logic, word bits against those sent
     - at most 0 bits
     - 0 in 240 bits
     - ss_cold
     - transistor lane as for prbs_short, then the logic
     - 9c8a78a, lane_short
   * - ctle_a0_spread (CTLE configuration)
     - spread of the DC gain over the eight codes, CTLE on the gain stage input
     - at most 1.5 dB
     - 1.21 dB (1.18 dB to 1.21 dB)
     - tt, ss_hot, ff_cold, worst tt
     - extracted CTLE
     - 9c8a78a, ctle_block

Interface timing
~~~~~~~~~~~~~~~~

rx_data and rx_err change once after each edge of clk100, and the logic captures them on both edges.
The table gives the earliest and the latest change of any of the 16 lines after the clk100 edge
before it, at the demultiplexer outputs, from the demux bench of the CI run on 9c8a78a. The flow's
constraints take the latest and the earliest of all corners, each with the 5% derate, as the input
delays of the logic.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - earliest
     - latest
     - bits out of place
   * - tt
     - 2.770 ns
     - 2.810 ns
     - 0 of 224
   * - ss_hot
     - 2.835 ns
     - 2.865 ns
     - 0 of 224
   * - ss_cold
     - 2.870 ns
     - 2.940 ns
     - 0 of 224
   * - ff_cold
     - 2.715 ns
     - 2.745 ns
     - 0 of 224

The routed logic has 5,693 cells (58,032 um2 without fill, taps and diodes) on sky130hd. Its worst
setup path at the slow corner is the combinational APB read from paddr to prdata, which the
constraints give half the clk100 period, with a quarter of it outside the logic on each side.

Rows not met
~~~~~~~~~~~~

Every row of the specification and every row of the project is met. In the CI run on 9c8a78a
signoff/pending listed seven open findings of the design review. Four of them wait for parts that
are not built yet. The other three note that the 2 dB member's linear pulse stays over-equalised at
its trained code at tt, ss_cold and ff_cold, that the corner of lane_short is to be chosen again
once the low-gain setting widens the input range, and that the centre-tap divider and the idle
tap-DAC units still draw current that the energy aim of 11 pJ/bit at tt removes. The list now also
holds the CI time, the model's agreement on the 2 dB member against the project's aim of 10%, the
fitted channel's cost in make user-lane and the Touchstone case that starts at 50 MHz. The CI run took
289.8 CPU minutes and 66 minutes of wall time, over the aim of 180 CPU minutes.

Validity of the figures
-----------------------

The transistor lane compares 256 bits at each corner, two PRBS7 periods in whole words, once the
pad baseline has settled within 5 mV. A run this short proves no low error rate. Zero errors in 256
bits bound the error rate only below about 1.2e-2 at 95% confidence. ngspice's devices are noiseless
in a transient run and the bench clock has no jitter, so the transistor eye is free of random noise
and jitter.

A rate or a margin from the model is an estimate. The sampling-phase margin is the width of the
phase range whose estimated BER is at most 1e-12 in a statistical eye of the model's pulse response
at the data-slicer input. It assumes 8 ps rms Gaussian jitter on the sampling phase, 2 mV rms
Gaussian noise at the receiver input, white over the front end's own noise bandwidth (6.9 mV to
7.8 mV rms at the slicer over the four corners, the most at ss_cold, in the model bench of the CI
run on 9c8a78a), and a fixed slicer offset of 12 mV. That offset is the specification's bound on
the trimmed offset and not the 2.16 mV measured.

The three channels (14 dB at 800 MHz, its 17 dB variant and a 30 dB channel beyond the CTLE's reach)
are the project's own models. No compliance with any standard is claimed.

The crossed corners of process, supply, temperature and passives are run outside CI and gate
nothing, and their figures are not part of this datasheet.

Trained codes
-------------

The codes below are those that the training logic found on the model at each corner over the 14 dB
channel, with which the transistor lane then ran, from the lane bench of the CI run on 9c8a78a. The
training time is that of the lane bench's own training run on the model. Trims are listed for data
even, data odd, error even and error odd. The main cursor is the model's h0 at the summer output,
and both eyes are the smaller of the two halves at the data-slicer input over the same 256 bits.

.. list-table::
   :header-rows: 1
   :widths: 11 8 7 8 8 15 11 11 11 11

   * - corner
     - CTLE code
     - gain
     - DFE tap
     - level
     - trims
     - main cursor
     - transistor eye
     - model eye
     - training time
   * - tt
     - 7
     - high
     - -11
     - 56
     - +2, +1, +1, +1
     - 350.6 mV
     - 549.6 mV
     - 584.7 mV
     - 467.1 us
   * - ss_hot
     - 7
     - high
     - -14
     - 71
     - +1, +1, +1, +1
     - 469.4 mV
     - 729.4 mV
     - 749.4 mV
     - 467.3 us
   * - ss_cold
     - 7
     - high
     - -11
     - 75
     - +1, +1, +1, +1
     - 514.2 mV
     - 767.1 mV
     - 802.2 mV
     - 469.2 us
   * - ff_cold
     - 7
     - high
     - -5
     - 48
     - +2, +2, +1, +2
     - 283.2 mV
     - 416.4 mV
     - 451.2 mV
     - 466.4 us

The budget's fit maps the 14 dB channel to code 7 at every corner in the model bench of the same
run, and training agrees at every corner. Over the 17 dB channel training ends on code 7 at high
gain at every corner, with taps of -2, -4, 0 and +2 at tt, ss_hot, ss_cold and ff_cold. On the
14 dB channel the inner eye by which the logic ranks the codes still grows up to code 7 (logic
bench, tt), and the negative tap shows that code 7 over-equalises the first post-cursor (an h1 of
-46.6 mV at tt).

Training over the channel family
--------------------------------

The model bench trains the logic on the model over six members of the 14 dB construction, scaled in
length to 2, 5, 8, 11, 14 and 17 dB of loss at 800 MHz, at every corner. A code whose trained tap is
negative by more than an eighth of its trained level is not eligible. The gain column gives the
setting of the gain stage that the search chose, low when the level of code 0 reached the knee of
84. In this run the trained code never falls as the loss rises, at any corner. The tap over the
level is the ratio of the trained values in volts at the summer output, which the row
family_overequalised holds above -0.15, and the linear h1 over h0 is that of the model's pulse at the
trained code and gain setting before any compression. The margin is the sampling-phase margin at an
estimated BER of 1e-12 with the assumptions of the phase margin row, and the budget's code is the
code that the link budget's fit of the member maps to. The table comes from the model bench of the
CI run on 9c8a78a.

.. list-table::
   :header-rows: 1
   :widths: 9 9 7 7 8 7 7 9 10 9 10

   * - member
     - corner
     - code
     - gain
     - budget's code
     - tap
     - level
     - tap over level
     - linear h1 over h0
     - margin
     - training time
   * - 2 dB
     - tt
     - 1
     - high
     - 1
     - -18
     - 85
     - -0.122
     - -0.345
     - 0.768 UI
     - 473.6 us
   * - 2 dB
     - ss_hot
     - 0
     - low
     - 0
     - -5
     - 47
     - -0.067
     - -0.095
     - 0.772 UI
     - 479.3 us
   * - 2 dB
     - ss_cold
     - 1
     - low
     - 0
     - -11
     - 61
     - -0.103
     - -0.300
     - 0.786 UI
     - 466.1 us
   * - 2 dB
     - ff_cold
     - 1
     - high
     - 1
     - -16
     - 80
     - -0.111
     - -0.325
     - 0.760 UI
     - 461.8 us
   * - 5 dB
     - tt
     - 1
     - high
     - 1
     - -16
     - 79
     - -0.117
     - -0.195
     - 0.739 UI
     - 470.7 us
   * - 5 dB
     - ss_hot
     - 1
     - high
     - 1
     - -17
     - 90
     - -0.114
     - -0.242
     - 0.755 UI
     - 483.8 us
   * - 5 dB
     - ss_cold
     - 3
     - high
     - 1
     - -12
     - 93
     - -0.070
     - -0.270
     - 0.776 UI
     - 467.2 us
   * - 5 dB
     - ff_cold
     - 1
     - high
     - 3
     - -11
     - 73
     - -0.084
     - -0.149
     - 0.756 UI
     - 462.4 us
   * - 8 dB
     - tt
     - 2
     - high
     - 3
     - -13
     - 68
     - -0.112
     - -0.146
     - 0.640 UI
     - 468.1 us
   * - 8 dB
     - ss_hot
     - 2
     - high
     - 2
     - -16
     - 81
     - -0.120
     - -0.185
     - 0.691 UI
     - 468.2 us
   * - 8 dB
     - ss_cold
     - 5
     - high
     - 3
     - -16
     - 89
     - -0.099
     - -0.250
     - 0.746 UI
     - 466.1 us
   * - 8 dB
     - ff_cold
     - 3
     - high
     - 5
     - -14
     - 64
     - -0.122
     - -0.151
     - 0.599 UI
     - 463.5 us
   * - 11 dB
     - tt
     - 4
     - high
     - 6
     - -12
     - 62
     - -0.113
     - -0.134
     - 0.610 UI
     - 461.8 us
   * - 11 dB
     - ss_hot
     - 4
     - high
     - 5
     - -16
     - 75
     - -0.130
     - -0.174
     - 0.663 UI
     - 465.1 us
   * - 11 dB
     - ss_cold
     - 5
     - high
     - 6
     - -14
     - 82
     - -0.094
     - -0.156
     - 0.709 UI
     - 470.6 us
   * - 11 dB
     - ff_cold
     - 5
     - high
     - 7
     - -9
     - 56
     - -0.091
     - -0.104
     - 0.581 UI
     - 468.4 us
   * - 14 dB
     - tt
     - 7
     - high
     - 7
     - -11
     - 56
     - -0.116
     - -0.133
     - 0.637 UI
     - 467.1 us
   * - 14 dB
     - ss_hot
     - 7
     - high
     - 7
     - -14
     - 71
     - -0.120
     - -0.157
     - 0.673 UI
     - 467.3 us
   * - 14 dB
     - ss_cold
     - 7
     - high
     - 7
     - -11
     - 75
     - -0.082
     - -0.117
     - 0.685 UI
     - 469.2 us
   * - 14 dB
     - ff_cold
     - 7
     - high
     - 7
     - -5
     - 48
     - -0.059
     - -0.065
     - 0.569 UI
     - 466.4 us
   * - 17 dB
     - tt
     - 7
     - high
     - 7
     - -2
     - 46
     - -0.026
     - -0.034
     - 0.579 UI
     - 465.8 us
   * - 17 dB
     - ss_hot
     - 7
     - high
     - 7
     - -4
     - 58
     - -0.043
     - -0.062
     - 0.642 UI
     - 464.6 us
   * - 17 dB
     - ss_cold
     - 7
     - high
     - 7
     - 0
     - 63
     - 0.000
     - 0.009
     - 0.639 UI
     - 467.8 us
   * - 17 dB
     - ff_cold
     - 7
     - high
     - 7
     - 2
     - 38
     - 0.030
     - 0.038
     - 0.470 UI
     - 469.5 us

On the shortest members the gain stage and the summer compress at high gain at every code above 0,
which shrinks the first post-cursor that the DFE sees. At ss_hot and ss_cold the level of code 0 on
the 2 dB member reaches the knee, so its search runs at low gain. It then trains on code 0 at
ss_hot, where its linear h1 over h0 is -0.095, and on code 1 at ss_cold. At tt and ff_cold the
member stays at high gain and trains on code 1. At tt, ss_cold and ff_cold the linear pulse at the
trained code is over-equalised (h1 over h0 of -0.345, -0.300 and -0.325) while the compressed tap
stays within an eighth of the level. This stands in signoff/pending as an open finding of the design
review. The transistor lane on the 2 dB member at ss_cold, where the front end's gain is highest, is
the lane_short bench.

Bringing your own channel
-------------------------

A measured or simulated backplane enters as a four-port Touchstone file. The fit takes the bulk
delay out of the transfer terms, vector-fits the four-port with scikit-rf and writes a SPICE
subcircuit with the ports of the project's own channels (tx_p, tx_n, rx_p, rx_n). Inside the
subcircuit the bulk delay is a lossless line (T element) on the incident wave that drives the
transfer terms only, so SDD11 and SDD22 keep their measured timing at both ends. A long channel
with reflective ends carries its far end's echo in each reflection term at twice the bulk delay,
which a rational fit of a few hundred poles cannot follow. Each reflection term is therefore cut in
time after every round trip into a near part and echo pieces. Each piece is fitted on its own poles
with its round trips taken out and is realised behind a line of that delay, and the residues of all
pieces are solved together against the whole term. The transfer terms are split the same way when
their triple transit is worth more than 3% of SDD21. A piece is kept while it exceeds 0.004 above
two echo spacings, and the report lists the pieces and their delays.

.. code-block:: sh

   make user-channel TOUCHSTONE=backplane.s4p PORTS="1 3 2 4"
   make user-budget TOUCHSTONE=backplane.s4p PORTS="1 3 2 4"
   make user-model TOUCHSTONE=backplane.s4p CORNER=ss_hot
   make user-lane TOUCHSTONE=backplane.s4p CORNER=ss_hot

PORTS gives the file's port numbers of tx_p, tx_n, rx_p and rx_n, in that order. The outputs go to
build/user_channel/NAME/, where NAME is user\_ followed by the file's stem in lower case, with every
run of other characters than letters, digits and _ turned into one _ (Backplane-A.s4p gives
user_backplane_a). ``python -m makeflat.user_channel --print-name FILE`` prints it. The outputs are
the subcircuit, the fitted network as a Touchstone file in the project's port order, the fitted
pulse beside the file's own and a report. user-model characterises the blocks at the corner, trains
the logic on the model over the fitted channel and prints the trained codes, the margin and the
budget's code. user-lane then runs the transistor lane on those codes. Both run outside CI.

The file must meet the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - property
     - requirement
   * - ports
     - four, referred to 50 ohm, with the largest transfer terms pairing the ports as PORTS says
   * - band
     - first point at 50 MHz or below (or 0 Hz), last point at 3.2 GHz or above. The fit uses the
       file up to 10 GHz.
   * - frequency step
     - at most 1/(4T) and at most 1/(T + 15 ns) up to 10 GHz, where T is the thru's delay. The
       first keeps the thru's phase within a quarter turn a step, and the second keeps the pulse's
       window inside the period (19 MHz for T = 13 ns).
   * - low band
     - at least nine points above 0 Hz, eight of them after the first point

A file's own 0 Hz point is used as it is. Without one, DC comes from a trend of each leg's loss,
a + b sqrt(f) + c f in dB with b and c not negative, fitted over the points up to 100 MHz (at
least eight) after the first point, and never below the largest thru of those points. A VNA's
lowest point is often its worst, so a thru term of the first point that departs from the trend by
more than 0.5 dB is brought to the trend for the passivity test and the fit, and the point is left
out of the checks, whose band then starts at the second point. The report prints the DC of each leg
and the first point's departure, and make user-budget takes the same DC. Note that a lossy line
loses more below about 10 MHz than the trend's form allows, so on a distributed line the trend puts
DC above the true thru, by 0.15 dB on a 13 ns line with 15 ohm a leg that starts at 10 MHz and by
1.0 dB when the same line starts at 50 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - limit
   * - file passivity, largest singular value over the file's band
     - at most 1.02, which allows for measurement error; the fit is then made passive
   * - passivity of the realised network with its delays, tested before any enforcement on a step
       of a 32nd of a turn of its longest delay to 15 GHz and, beyond it, as the sum of its
       delayed parts to 100 GHz
     - at most 1, enforced only where the test fails
   * - fitted SDD21 against the file, from its first checked point to 3.2 GHz
     - within 0.5 dB
   * - fitted SDD22 against the file, from its first checked point to 3.2 GHz
     - within 0.02, magnitude of the complex difference
   * - pulse of the subcircuit in ngspice against an inverse FFT of the file's SDD21 (1.0 Vppd,
       50 ohm per side, 60 ps edges), peak and cursors -2 to +20
     - within 1 mV or 1% of the peak, whichever is larger

The report also prints SDD11 of the fit against the file, which keeps its measured timing, the
fastest pole of the fit (poles are held within 12 GHz, because faster states slow the transistor
lane) and two costs, each beside the same run of the 14 dB channel's ladder. The transient cost is
the CPU seconds of 128 bits of PRBS7 through the fitted subcircuit alone at the lane's own
integration setting (trapezoidal, 10 ps maximum step). The lane front-end cost gives the Newton
iterations, the rejected time points and the CPU seconds of 18 bits of PRBS7 through the fit into
the receiver's input cells (rx_pad, rx_term, the CTLE at code 7, gain_stage and bias, from their
schematic netlists) at ss_hot.

A file that cannot be read, is not four-port, is not referred to 50 ohm, does not cover the band,
is not passive within the tolerance, or whose largest transfer terms do not pair the ports as PORTS
says, is refused with one line that names the fault (for a wrong port order, the order that the
magnitudes suggest). A file whose step is too coarse is refused with the step that it needs, taken
from the least delay that its wrapped thru phase allows. A fit that stays active after enforcement
is refused as well. A fitted channel whose checks fail is renamed with the suffix .rejected and is
not used. The 17 dB channel's own Touchstone file goes through the fit and its pulse in make check.

The figures below come from ``make user-channel TOUCHSTONE=channel/chan_17db.s4p PORTS="1 2 3 4"``
on the tree of 78863be. The fit took out a bulk delay of 11.701 ns, fitted each reflection term as a
near part and one echo piece behind 23.40 ns, and has order 280. Its largest singular value before
enforcement was 1.028 at 1.8 MHz, between DC and the file's first point above it, and 0.9996 after.
make check in the CI run on 9c8a78a printed the same fit figures.

.. list-table::
   :header-rows: 1
   :widths: 46 34 20

   * - figure
     - value
     - make target
   * - fitted SDD21 against the file, largest error
     - 0.211 dB at 3.20 GHz
     - user-channel
   * - fitted SDD22 against the file, largest error
     - 0.0145 at 10 MHz
     - user-channel
   * - fitted SDD11 against the file, largest error (no limit)
     - 0.0147 at 10 MHz
     - user-channel
   * - pulse peak, subcircuit against the file
     - 158.34 mV against 158.57 mV
     - user-channel
   * - cursors -2 to +20, largest difference
     - 0.232 mV at cursor -1
     - user-channel

make user-model and make user-lane were not run on this fit. On the fit of the reflective case of
the tests (tests/cases/ts_reflective.s4p), made by make user-channel in a working tree before
78863be, make user-model at ss_hot trained code 7 at high gain with tap -14, level 66 and trims of
+1, on the budget's code, and estimated a sampling-phase margin of 0.627 UI. make user-lane at
ss_hot on the same fit ran past its 40-minute limit and gave no figures. Most of that cost came
from the fitted subcircuit's port frame, which is now built of voltage-controlled sources only. Over
the first 6 ns of the lane deck at ss_hot the fit of ts_reflective then took 3408 Newton iterations
against 2210 for the 14 dB ladder (clock runs of the lane deck in the working tree after 9c8a78a),
and make user-lane has not been run again on it. The fit of the stripline case
(tests/cases/ts_stripline.s4p) is still slow in the report's lane front-end cost, with 16865 Newton
iterations against 2670 for the ladder (make user-channel in the same working tree).

Plots
-----

.. figure:: images/eye_tt.png

   Both summer outputs at tt over the 256 compared bits, plotted by the lane bench of the CI run on
   9c8a78a.

.. figure:: images/eye_ss_hot.png

   Both summer outputs at ss_hot, the corner of the eye_height row, plotted by the lane bench of the
   same run.

.. figure:: images/bathtub_ss_hot.png

   Estimated BER against sampling phase at ss_hot over the 14 dB channel, with the opening at 1e-12
   shaded, plotted by the model bench of the CI run on 9c8a78a.

.. figure:: images/training_tt.png

   Tap, level, trims, CTLE code and sequencer state against time from reset release, training on
   the model at tt over the 14 dB channel, plotted by the model bench of the same run.

.. figure:: images/channel_loss.png

   SDD21 of the 14 dB channel, its 17 dB variant and the 30 dB channel beyond the CTLE's reach,
   plotted by ``make channels``.

.. figure:: images/ctle_layout.png

   The CTLE as drawn in Magic, with the tails in rows under the input pair and the degeneration
   bank's MIM capacitors in two columns beside the source lines, plotted by ``make layout``.
