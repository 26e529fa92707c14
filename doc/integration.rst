Integration model
=================

The integration model is the receiver slice as the chip sees it. Its top module makeflat_rx
(model/makeflat_rx.sv) has the lane's pins and every port of the training logic, and contains the
real-number model of the lane (rnm_lane, sampled mode) and the training logic itself (rx_logic, the
RTL of rtl/). The lane is evaluated by pulse-response superposition at the sampling instants from
parameters that the characterisation wrote at each corner, so a full training of about 460 us runs
in well under a minute of CPU time. The model runs in Icarus Verilog 13 (``iverilog -g2012``,
``vvp``).

Pins and ports
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 48

   * - port
     - dir
     - type
     - meaning
   * - pad_p, pad_n
     - in
     - logic
     - Far-end transmitter's bit (pad_p) and its complement (pad_n), one bit a UI of 625 ps.
   * - ck_p, ck_n
     - in
     - logic
     - 800 MHz half-rate clocks. A bit is taken on each edge of ck_p.
   * - vdd
     - in
     - real
     - Supply in V, against ground. The model has no vss pin.
   * - ibias
     - in
     - real
     - Bias current into the receiver in A.
   * - clk100
     - out
     - logic
     - 100 MHz word clock from the lane's divider, the clock of the APB and of every logic port.
   * - rst_n
     - in
     - logic
     - Active-low reset of the logic.
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - logic
     - APB on clk100.
   * - prdata[15:0], pready
     - out
     - logic
     - APB read data and ready.
   * - word[15:0]
     - out
     - logic
     - Received word, word[0] the oldest bit.
   * - ctle_code[2:0], dfe_tap[6:0], dlev[6:0]
     - out
     - logic
     - Equaliser codes, as driven into the lane.
   * - gain_low
     - out
     - logic
     - Gain setting, as driven into the lane, high for low gain.
   * - trim_d_even, trim_d_odd, trim_e_even, trim_e_odd [5:0]
     - out
     - logic
     - Slicer offset trims, as driven into the lane.
   * - cal
     - out
     - logic
     - CTLE calibration switches.
   * - trained, train_fail
     - out
     - logic
     - Status flags.

The logic's ports keep the meaning, reset behaviour and register map given in Training logic,
Ports and Registers. The codes are outputs for observation only. Inside the model they drive the
lane. For hierarchical references the lane instance is named lane and the logic instance control.

Pads and clocks
---------------

The model carries no voltages on the pads. The analog path is represented by its pulse response,
which already holds the bench transmitter (1.0 Vppd into 100 ohm, 60 ps edges), the channel, the
pad, the termination and the CTLE input at the chosen corner. The swing therefore comes with the
corner's parameter file, and the pads carry only the transmitter's bit as logic. pad_p is the bit
and pad_n its complement.

A bit is taken on every edge of ck_p, rising and falling. The pads are read before any update made
in the same time step, so a transmitter can launch its bits on the edges of ck_p by nonblocking
assignment, as a flip-flop clocked by ck_p would. A transmitter that is not clocked by ck_p must hold
the pads steady across each edge. A 16-bit shift register collects the bits, and at each rising
edge of clk100 its content (oldest bit in bit 0) becomes the next word sent into the lane. At
800 MHz exactly 16 bits arrive in a clk100 cycle. The phase of ck_p against clk100 only decides
which bit starts a word, and the PRBS checker seeds itself, so no alignment is needed.

Note that clk100 is made by the lane model on its own time base (rising edges at multiples of 10 ns
from 10 ns on) and does not follow ck_p. ck_p must therefore hold its period exactly, which an
assertion checks. The lane's latency (Real-number model, Latency) and the collection of the bits
delay the received word against the pads by a few clk100 cycles.

Supplies
--------

vdd and ibias are real ports. The model does not scale with them, because the corner's parameter
file fixes the supply and bias at which every block was characterised. While vdd lies outside
1.71 V to 1.89 V or ibias outside 95 uA to 105 uA, rx_data and rx_err reach the logic as unknown
(X), as a power-aware model would show them, and an assertion fails. The bias band is narrow
because the blocks were characterised at 100 uA only.

Corners and channels
--------------------

The corner and the channel are parameters of makeflat_rx. A plusarg, when given, overrides the
parameter of every lane in the simulation.

.. list-table::
   :header-rows: 1
   :widths: 14 26 16 44

   * - parameter
     - plusarg
     - default
     - meaning
   * - CORNER
     - +rnm_corner=NAME
     - tt
     - Reads params_NAME.txt (tt, ss_hot, ss_cold or ff_cold) in the parameter folder.
   * - none
     - +rnm_params_dir=DIR
     - RNM_PARAMS_DIR
     - Takes DIR as the parameter folder.
   * - none
     - +rnm_params=FILE
     - none
     - Reads FILE, in place of the corner's file.
   * - CHANNEL
     - +rnm_channel=NAME
     - pulse_14db
     - pulse_02db, pulse_05db, pulse_08db, pulse_11db, pulse_14db, pulse_17db or pulse_30db, or
       pulse_user with +rnm_pulse.
   * - none
     - +rnm_pulse=FILE
     - none
     - Reads a user's pulse file into the user slot and selects it.
   * - none
     - +rnm_seed=N
     - 1
     - Seed of the noise and jitter.
   * - none
     - +rnm_noiseless
     - off
     - Turns the noise and jitter off.

The parameter folder is fixed when the model is compiled, by the macro RNM_PARAMS_DIR that holds
its full path in quotes, so a simulation finds its corner from any working folder. Without the
macro it is model/params, relative to the folder in which vvp runs. Other paths, FILE among them,
are relative to that folder or full. Only one parameter file can be loaded in a simulation.
CORNER and CHANNEL are untyped parameters that hold a string (``-Pmakeflat_rx_tb.CORNER=\"ss_hot\"``
on the iverilog command line), because Icarus 13 passes a parent's parameter on to a string parameter
only as a literal. The other plusargs of rnm_lane (Real-number model, rnm_lane) apply as well.
Waveform mode (+rnm_mode=waveform) has not been run through makeflat_rx.

The 30 dB channel lies beyond the CTLE's reach. Training over it ends with train_fail set and
cause 3, the CTLE time-out (Training logic, Time-outs and defaults), so the example testbench fails
on it.

The sources are compiled with the package first, here from the project's root::

   iverilog -g2012 -DRNM_PARAMS_DIR="\"$PWD/model/params\"" -s TOP -o sim.vvp model/rnm_params.sv \
     model/rnm_channel.sv model/rnm_ctle.sv model/rnm_gain.sv model/rnm_summer.sv \
     model/rnm_slicer.sv model/rnm_lane.sv model/makeflat_rx.sv rtl/*.sv TESTBENCH.sv
   vvp -n sim.vvp +rnm_corner=ss_hot

Noise and jitter
----------------

The lane model adds seeded Gaussian noise at each slicer input, 2 mV rms at the receiver input
times the front end's peak gain at the present CTLE code, and 8 ps rms of seeded Gaussian jitter on
each sampling instant (Real-number model, Noise and jitter). The training logic then adapts on a
spread of samples, as on silicon, and not in a gap between clusters of noiseless ones. The seed is
fixed, so a run repeats exactly, and +rnm_seed=N gives another sequence. The noise at the slicer
is 2.3 mV at code 0 and 6.9 mV at code 7 with the tt parameters.

A user's channel
----------------

A chip team's own channel enters as a pulse file. The characterisation writes it from a SPICE
netlist of the channel, whose subcircuit has the ports tx_p, tx_n, rx_p and rx_n in that order,
with the project's transmitter, pad, termination and CTLE input at a corner::

   PYTHONPATH=python build/venv/bin/python -m makeflat.characterise --corner tt --pulse-only \
     --channel backplane.spice --out build/backplane

This writes build/backplane/pulse_user_tt.txt in about 12 s of CPU, and the model reads it with
``+rnm_pulse=build/backplane/pulse_user_tt.txt``. A pulse file holds its corner, and the model
stops when that is not the corner of the parameter file. A pulse file is therefore made for each
corner that is simulated. Real-number model, User's pulse file, gives the format.

Parameter files
---------------

Each file in model/params/ is written by the characterisation step (makeflat.characterise) of the
model bench. It simulates the blocks in ngspice at the corner, the CTLE from its extracted layout,
and the file's first line says that it is generated. The files must not be edited.
``make model-params`` writes them again. It runs
``signoff sim signoff/makeflat.toml model --corner C --samples 0 --out build/signoff/model_C`` for
each corner C and copies build/signoff/model_C/spec/model/C/characterise/params_C.txt to
model/params/.

The committed files come from these runs on commit 023b0b5, after ``make all`` and ``make layout``.
The run at tt wrote a file identical to the params_tt.txt already committed. The cursors are those
that the lane prints at start-up for CTLE code 7 over the 14 dB channel.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 16 16 14

   * - file
     - vdd (V)
     - h0 (mV)
     - h1 (mV)
     - clock to q (ps)
     - slicer offset (mV)
     - run (s)
   * - params_tt.txt
     - 1.80
     - 350.8
     - -45.6
     - 205.2
     - -2.03
     - 311
   * - params_ss_hot.txt
     - 1.71
     - 470.1
     - -72.8
     - 277.7
     - -1.72
     - 254
   * - params_ss_cold.txt
     - 1.71
     - 515.3
     - -59.1
     - 261.8
     - -1.41
     - 291
   * - params_ff_cold.txt
     - 1.89
     - 283.0
     - -17.1
     - 155.0
     - -2.34
     - 374

The run column is the wall time of each model bench run, two of them at a time.

Example testbench
-----------------

model/makeflat_rx_tb.sv drives PRBS7 (x^7 + x^6 + 1) on the pads at 1.6 Gb/s, launched on both
edges of ck_p at 800 MHz, with vdd at 1.8 V and ibias at 100 uA. It releases rst_n four clk100
cycles after start-up and lets the logic auto-train with the default registers. Once trained or
train_fail rises, it reads STATUS, CODES, LEVEL, TRIM_D, TRIM_E and the error count over APB, waits
8192 words and reads the error count and STATUS again. The run passes when trained is set,
train_fail is clear, the error count is zero at both reads and the checker holds lock at the end.
Otherwise it ends with ``$fatal`` and exit status 1, as it does when training has not ended 1 ms after
reset release. A model assertion fails the run as well. The testbench stops at the first one,
because the model's results no longer stand for the lane beyond it, and prints FAIL with the
count, never PASS.

``make integration`` compiles it with the parameter folder fixed and runs it at tt twice, each
time from a new temporary folder that is removed afterwards. The first run is on the 14 dB
channel, the second on the pulse file that USER_PULSE names, by default the 17 dB channel's pulse
that the characterisation writes into build/integration/user_pulse/. MODEL_PARAMS names another
parameter folder. The logs are build/integration/makeflat_rx_tb_14db.log and
makeflat_rx_tb_user.log, and ``make check`` runs the target first. The testbench takes the corner
from its CORNER parameter or from +rnm_corner=NAME, and the channel from CHANNEL or
+rnm_channel=NAME.

``make integration`` in the clean-clone CI run on commit 9c8a78a printed the lines below for the 14 dB
channel (build/integration/makeflat_rx_tb_14db.log). The first line names the parameter file in the
clone's own folder::

   makeflat_rx_tb: /tmp/ci.L5LL/main/model/params/params_tt.txt, pulse_14db
   makeflat_rx_tb: trained 1, train_fail 0, 464.88 us after reset release
   makeflat_rx_tb: ctle_code 7, gain_low 0, dfe_tap -11, dlev 57, best inner eye 46
   makeflat_rx_tb: trims d_even 1, d_odd 1, e_even 1, e_odd 1
   makeflat_rx_tb: 0 PRBS7 errors at the end of training, 0 after 8192 more words (131072 bits)
   makeflat_rx_tb: PASS

On the 17 dB channel's fitted pulse the same run trained 458.69 us after reset release on code 7
at high gain, with tap -2, level 46, a best inner eye of 34 and trims of +1, and counted no error at
either read. The logs give no wall time.

The runs in the table below were made on commit 023b0b5, before the model added noise and jitter
and before the gain stage had its low-gain setting. ``make integration`` took 33 s of wall time
there, compilation included. The testbench was also run with +rnm_corner at ss_hot and ss_cold and
with +rnm_channel=pulse_17db at tt, and compiled with CORNER set to ff_cold for the run at ff_cold.
The wall times of these runs are for vvp alone, two runs at a time.

.. list-table::
   :header-rows: 1
   :widths: 12 12 13 10 9 8 10 8 8 10

   * - corner
     - channel
     - trained (us)
     - ctle_code
     - dfe_tap
     - dlev
     - inner eye
     - trims
     - errors
     - wall (s)
   * - tt
     - 14 dB
     - 459.75
     - 7
     - -9
     - 54
     - 45
     - +1
     - 0
     - 33
   * - ss_hot
     - 14 dB
     - 458.28
     - 7
     - -11
     - 66
     - 56
     - +1
     - 0
     - 36
   * - ss_cold
     - 14 dB
     - 466.08
     - 7
     - -8
     - 68
     - 58
     - +1
     - 0
     - 40
   * - ff_cold
     - 14 dB
     - 454.88
     - 7
     - -4
     - 46
     - 37
     - +2
     - 0
     - 42
   * - tt
     - 17 dB
     - 464.88
     - 7
     - 0
     - 43
     - 33
     - +1
     - 0
     - 36

The trained time is counted from reset release. The four trims were equal in every run. Errors are
those counted over the 8192 words (131,072 bits) after training, and the count at the end of
training was zero as well. A model run proves no low error rate in any case, because 131,072 bits
are far too few for one.

On the same commit, over pulse_30db at tt, the example ended as expected for a channel beyond the
CTLE's reach. It printed train_fail set 692.94 us after reset release, cause 3 and 124,655 errors,
and exited with status 1 after 53 s.

Assertions
----------

Every assertion counts its failure through the model's common counter and prints the first ten
with ``$error``. The run continues, and a final block stops it with ``$fatal`` (exit status 1) when
the count is not zero, so a run with any failure exits non-zero however it ends. The lane's own
assertions (Real-number model, Assertions) apply as well.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - assertion
     - failure
   * - clock period
     - An edge of ck_p lies more than 1 ps from a 625 ps grid that starts at its first edge. This
       holds the 1250 ps period, the duty cycle and the phase to clk100. The grid starts again
       after a failure.
   * - clock known
     - ck_p turns unknown after it has started.
   * - clock running
     - At a rising edge of clk100, ck_p has not moved for more than 626 ps after it has started.
   * - clock complement
     - 10 ps after an edge of either clock, ck_n is not the complement of ck_p.
   * - pads
     - At an edge of ck_p, pad_p is unknown or pad_n is not its complement.
   * - supplies
     - vdd or ibias is out of range at a rising edge of clk100 or when either changes, counted once
       for each excursion.

tests/test_model.py compiles makeflat_rx under a small testbench of its own, with the parameter
folder fixed to a temporary folder that holds the test parameters as the tt set, and runs it for
3 us from another folder with the logic held in reset. A run with correct clocks and pads must pass,
read the tt set from the fixed folder and show known rx_data, and +rnm_params_dir must move it to
another folder. Runs with ck_p at a 1300 ps period, ck_p at a 1251 ps period, ck_n in phase with
ck_p, one pad bit without its complement, or vdd at 1.65 V must each fail with the expected
message, and the last one must show rx_data unknown. A run at ss_hot must fail because the folder
holds no such set. The example testbench, compiled the same way on parameters whose summer range
is cut to 0.2 V, must exit non-zero with FAIL and the count of model assertions, and must not
print PASS.
