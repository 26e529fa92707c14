Real-number model
=================

The real-number model describes the receiver from the bench transmitter to the 200 Mb/s lines of
the demultiplexers. It is written in SystemVerilog for Icarus Verilog 13 (``iverilog -g2012``,
``vvp``) and lives in model/, one module a file. Its parameters come from a text file that the
characterisation writes at each corner, so the same model stands for every corner.

The chain is the same as the transistor lane's::

   bits -> rnm_channel -> rnm_ctle -> rnm_gain -+-> rnm_summer (even) -> rnm_slicer data, error
                                                +-> rnm_summer (odd)  -> rnm_slicer data, error

rnm_lane holds the chain, makes clk100 and the demultiplexed lines, and evaluates the chain in one
of two modes. Sampled mode computes one value a UI for each half by pulse-response superposition
and serves training and long runs. Waveform mode runs the filters at 16 points a UI and serves the
comparison with the transistor lane.

Signals and time step
---------------------

Analog signals are differential voltages (p minus n) carried on ``input real`` and ``output real``
ports. These are variable ports of IEEE 1800-2012, which Icarus accepts. Icarus also takes
``input wire real``, but a real net is an Icarus extension and Icarus has no user-defined nettypes,
so variable ports keep the model portable.

Every analog block is a discrete-time filter clocked at UI/16 (39.0625 ps). On each rising edge a
block reads its input and updates its output with a nonblocking assignment, so each block adds one
sample of delay and the result never depends on the order of evaluation. The chain from the channel
output to the summer output therefore carries three samples (117 ps) of model delay. The pulse
measurement runs through the same blocks, so the sampling phase includes it.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - module
     - output
     - assertion
   * - rnm_channel
     - v[k] = sum over n of a[n] p[k - 16 n], one symbol a[n] a UI
     - select known and below 3
   * - rnm_ctle
     - L_c tanh(y / L_c), where y is the input through a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))
     - code known, abs(in) <= ctle_range
   * - rnm_gain
     - pole(L_g tanh(a0_g x / L_g))
     - abs(in) <= gain_range
   * - rnm_summer
     - pole(L_s tanh(a0_s x / L_s) - tap[code] d)
     - code and dfb known, abs(in) <= summer_range
   * - rnm_slicer
     - q = in > slicer_offset + trim[trim] + level[level] + mismatch, taken on the clock's rising
       edge and valid clock_to_q later
     - codes known

In the summer, d is +1 when the other half's previous data decision (dfb) is 1 and -1 otherwise. The
tap current shares the summer's load, so the tap step passes through the output pole as well. Once
settled this equals the characterised form lin(x) - tap[code] d. The data slicers have no level DAC,
so rnm_slicer adds the level only when its parameter ERROR_SLICER is 1.

Each section (1 + s/wz) / (1 + s/wp) is discretised by the bilinear transform prewarped at 800 MHz.
The model then matches the analytic response exactly at DC and at 800 MHz, where the specification
states the boost. The CTLE testbench compares every code of the test parameters with the analytic
response.

=========  ==============================  ==============================
frequency  worst magnitude error, 8 codes  worst phase error, 8 codes
=========  ==============================  ==============================
100 MHz    0.008 dB                        0.05 degree
800 MHz    0.000 dB                        0.00 degree
1.6 GHz    0.019 dB                        0.40 degree
=========  ==============================  ==============================

A single pole reads 0.13 dB low at its own frequency when that lies at 2.5 GHz. A code change swaps
the coefficients and keeps the filter state, as a switched bank would.

Parameters
----------

The file holds one record a line, a key followed by numbers, in any order. Lines that start with #
are comments. The package rnm_params reads it with ``load(path)`` and stops the run with ``$fatal``
and a message that names the key and the file when the file cannot be opened, when a key is
missing, unknown or repeated, when a record is short, when a counted record has the wrong count, or
when samples_per_ui is not 16. Units are SI and voltages are differential.

.. list-table::
   :header-rows: 1
   :widths: 28 50 22

   * - key
     - numbers
     - used by
   * - corner_index, vdd
     - 1 each, informative
     - none
   * - samples_per_ui
     - 1, must be 16
     - reader
   * - pulse_14db, pulse_17db, pulse_30db
     - N, then N samples at UI/16 from t = 0
     - rnm_channel
   * - ctle
     - 8, then a0, fz, fp1 and fp2 for codes 0 to 7
     - rnm_ctle
   * - ctle_limit, ctle_range
     - 1 each
     - rnm_ctle
   * - gain, summer
     - a0, fp, limit
     - rnm_gain, rnm_summer
   * - gain_range, summer_range
     - 1 each
     - rnm_gain, rnm_summer
   * - tap
     - 128, then the shift for each code {sign, magnitude}
     - rnm_summer
   * - slicer_offset, clock_to_q
     - 1 each
     - rnm_slicer
   * - trim
     - 64, then the shift for each code {sign, magnitude}
     - rnm_slicer
   * - level
     - 128, then the shift for each code
     - rnm_slicer (error slicers)

Only one parameter set can be loaded in a simulation. A second rnm_lane with the same file reuses
it, and one with another file stops the run.

Assertions
----------

A range or unknown-value assertion calls ``rnm_params::fail``, which counts the failure and prints
the first ten with ``$error``. The run continues, and a final block in every model module stops it
with ``$fatal`` (exit status 1) when the count is not zero, so a run with any assertion failure
exits non-zero whichever way it ends.

In sampled mode the CTLE and gain stage run only during the pulse measurement. The lane then checks
at every sampling instant that the summer output sum, referred back through the limiters, keeps the
gain stage and the summer within their ranges. At start-up it prints, for each code, any node whose
worst case over all bit patterns exceeds its range. That note is not a failure, because PRBS data
rarely reaches the worst case.

rnm_lane
--------

Ports
~~~~~

===========================================  =========  =====  =====================================
port                                         direction  width  meaning
===========================================  =========  =====  =====================================
tx_word                                      in         16     bits to send, sampled on the rising
                                                               edge of clk100, bit 0 sent first
ctle_code                                    in         3      CTLE code
dfe_tap                                      in         7      {sign, magnitude}, sign 1 negative
dlev                                         in         7      error-slicer level code
trim_d_even, trim_d_odd,                     in         6      {sign, magnitude} offset trims
trim_e_even, trim_e_odd
cal                                          in         1      CTLE input tied to zero
clk100                                       out        1      100 MHz, rising edges at 10 ns
                                                               multiples, low until 10 ns
rx_data                                      out        8      data lines, change on clk200 rising
rx_err                                       out        8      error lines, same map
===========================================  =========  =====  =====================================

The ports carry the names of the logic's ports, so rx_logic connects by name. clk200 is internal
and rises midway between clk100 edges. The older byte of a word is driven 2.5 ns after a rising
edge of clk100 and the newer byte 7.5 ns after it, with rx_data[2k] the even bit k and
rx_data[2k+1] the odd bit that follows it.

Parameters and plusargs
~~~~~~~~~~~~~~~~~~~~~~~

A plusarg, when given, overrides the parameter of every rnm_lane in the simulation.

===================  =======================  ===========================  =========================
parameter            plusarg                  default                      meaning
===================  =======================  ===========================  =========================
PARAMS               +rnm_params=FILE         model/params/params_tt.txt   parameter file
CORNER               +rnm_corner=NAME         none                         model/params/params_NAME.txt
                                                                           unless a file is given
CHANNEL              +rnm_channel=NAME        pulse_14db                   pulse_14db, pulse_17db or
                                                                           pulse_30db
MODE                 +rnm_mode=NAME           sampled                      sampled or waveform
MISMATCH_D_EVEN and  +rnm_mismatch_d_even=V   0.0                          injected slicer offset
the three others     and the three others                                  (V), per slicer
none                 +rnm_wave=FILE           rnm_wave.txt                 waveform mode output
none                 +rnm_samples=FILE        not written                  summer output at each
                                                                           sampling instant
none                 +rnm_pulses=FILE         not written                  pulse response per code
none                 +rnm_cursors=FILE        not written                  phase and cursors per code
===================  =======================  ===========================  =========================

Paths are relative to the directory in which vvp runs. CORNER and CHANNEL are untyped parameters
holding a string, because Icarus 13 passes a parent's parameter on to a string parameter only as a
literal.

Start-up and pulse measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At start-up the lane loads the parameters and measures the pulse response of every CTLE code
through a second chain of its own (channel, CTLE, gain stage and a summer at tap 0). That chain has
a private clock at 1 fs a phase, so the measurement ends within about 60 ps of simulated time and
leaves the signal chain untouched. The probe symbol is 1e-3 of a bit, which keeps every limiter
linear. The summer's constant tap term is taken out as a baseline, and the result is scaled back to
a +1 bit. Because the codes are fixed by the parameter file, the eight responses are kept
and a change of ctle_code only selects another one.

For each code the sampling delay D is the sample of the largest magnitude of the summer output,
counted from the start of the bit at the channel input. The cursors are the samples D - 16 (h-1),
D (h0) and D + 16 i for i = 1 to 62. The start-up prints the phase (D mod 16), the delay and
h-1 to h2 of each code.

Sampled mode
~~~~~~~~~~~~

A word is evaluated at the rising edge of clk100 before it is driven. For each bit the linear
summer output is the sum of the 64 cursors times the bits (+1 or -1), read from eight 256-entry
tables indexed by eight bits each. The three limiters are then applied in turn, each referred back
through the gains that follow it, which treats the poles of the gain stage and the summer as fast
beside the pulse::

   c = L_c tanh(s / (a0_g a0_s L_c))
   g = L_g tanh(a0_g c / L_g)
   y = L_s tanh(a0_s g / L_s) - tap[dfe_tap] d

The slicers' thresholds are read from the four rnm_slicer instances once a word, and the data and
error bits are y compared with them. With cal set the sum s is zero. Bits sent before the first
word count as -1 in sampled mode and as 0 (the transmitter at its midpoint) in waveform mode, so
the two modes differ over the first pulse length.

Waveform mode
~~~~~~~~~~~~~

The signal chain runs at 16 points a UI from the first sample after start-up. The slicer clock of
bit n rises half a sample after sample 16 n + D of the present code, and the two summers take dfb
from the other half's data slicer, so the DFE runs on the model's own decisions. Each summer output
is written at every sample to the waveform file. A decision is read when its slicer next clocks,
two UI later.

Latency
~~~~~~~

With D_max the largest delay over the codes (in samples), the lane's latency is

   L = floor((D_max + 528) / 256) clk100 cycles,

which leaves room for the last bit of a word to be read in waveform mode, and sampled mode uses the
same L. A tx_word sampled at the rising edge c of clk100 is sent during cycle c + 1. Its bits 0 to 7
are on rx_data[7:0] from 2.5 ns after edge c + 1 + L and bits 8 to 15 from 7.5 ns after it, so the
logic's word at edge c + L + 2 equals that tx_word. The test parameters give L = 3 on pulse_14db and
L = 4 on pulse_30db.

In sampled mode the codes and cal are read when a word is evaluated, L cycles after it is sent. In
waveform mode they act on the filters and slicers at once.

Observable variables
~~~~~~~~~~~~~~~~~~~~

Testbenches can read these by hierarchical name.

=================================  ==========================================================
variable                           meaning
=================================  ==========================================================
ready                              1 once the pulse measurement is done
latency                            L in clk100 cycles
delay[code]                        D in samples
cursor[code][i]                    h(i - 1) in V, i = 0 to 63
sample_value[n % 4096]             summer output of bit n at its sampling instant, V
=================================  ==========================================================

Output files
~~~~~~~~~~~~

Each file starts with # comment lines and has one record a line, columns separated by spaces.

============  ==========================================================================
file          columns
============  ==========================================================================
waveform      time (s), even summer output (V), odd summer output (V), one row a sample
samples       bit index, half (0 even, 1 odd), summer output at the sampling instant (V),
              data bit, error bit
pulses        time from the start of the bit (s) at UI/16 steps, then the summer output
              (V) for a +1 bit at codes 0 to 7
cursors       code, phase (0 to 15), D (samples), D (s), then h-1, h0, h1 to h62 (V)
============  ==========================================================================

Testbenches and results
-----------------------

The testbenches are in tests/model/ and use the hand-made parameters of
tests/cases/model_params.txt, whose pulses are the three channel models of the project with a
60 ps edge and a pad pole and whose other values are typical sizes, not a characterisation.
tests/test_model.py compiles and runs them with pytest and fails when iverilog or vvp is missing.

=================  ===============================================================================
testbench          checks
=================  ===============================================================================
tb_params          values read from the file. pytest also feeds it a missing key, a short record,
                   a wrong count, a repeated key, an unknown key, samples_per_ui of 8 and a
                   missing file, each of which must fail with its message
tb_channel         a lone +1 bit returns the pulse, and two shifted symbols superpose
tb_ctle            DC gain a0 on the flat code, the limiter, a code change while running, and
                   magnitude within 0.05 dB and phase within 1 degree of the analytic response
                   at 100 MHz, 800 MHz and 1.6 GHz for every code
tb_gain_summer     limiters at DC, the gain stage's pole, and the sign of the tap for both values
                   of d and both signs of the code
tb_slicer          +10 mV offset decides 0 on +5 mV and 1 on +15 mV, trim sign, level on the
                   error slicer only, and the output delay of clock_to_q
tb_lane_modes      both modes on PRBS7 at code 5 with tap -8 agree within 3% of h0 at the
                   sampling instants, both return the sent words at latency L, and with cal set
                   the summer outputs fall to zero
tb_lane_sampled    PRBS15 error-free over 2,000 cycles at code 5, every one above level code 0
                   and none above level code 127
=================  ===============================================================================

pytest also makes the range and unknown-code assertions fire (CTLE and summer over range, unknown
tap code, trim and channel select) and checks that each run exits non-zero. It runs the lane on
pulse_30db, where errors are expected, checks the columns of every output file, and checks that
the sum of each code's pulse response over 16 equals the channel pulse's area times the chain's
DC gain of 1 within 0.5%.

The figures below were measured on this machine with the test parameters.

=======================================================  ===============================
result                                                   figure
=======================================================  ===============================
sampled minus waveform at 528 sampling instants, code 5  5.0 mV worst, 2.6 mV rms
(h0 = 364 mV, PRBS7, tap -8)
same with only the summer's limiter in sampled mode      55.6 mV worst, 37.4 mV rms
start-up (pulse measurement of 8 codes)                  1.0 s (pulse_14db), 1.5 s
                                                         (pulse_30db)
1 ms of sampled mode (100,000 cycles, 1.6 million UI),   44 s CPU
PRBS15 source and checker included
=======================================================  ===============================

The 1 ms figure comes from ``tb_lane_sampled`` with ``+cycles=100000`` while other jobs shared the
machine. The pytest run of every testbench takes about 15 s.

Limits of the model
-------------------

Sampled mode is linear superposition with static limiters applied at the sampling instant, so it
departs from waveform mode where a limiter compresses fast edges. Only one pre-cursor is kept, and
the tail past h62 is dropped (1 mV in sum on the 14 dB test channel). The model has no noise,
jitter or slicer metastability, and its sampling phase follows the pulse peak of each code, where
the transistor lane's clock phase is fixed by its bench.
