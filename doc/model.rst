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
     - select known, and its slot holds a pulse
   * - rnm_ctle
     - lim(y; L_c, p_c), where y is the input through a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))
       and the code's delay
     - code known, abs(in) <= ctle_range
   * - rnm_gain
     - pole(lim(a0_g x; L_g, p_g)), with the low-gain set while low is 1
     - low known, abs(in) <= gain_range
   * - rnm_summer
     - pole(lim(a0_s x; L_s, p_s) - tap[code] d)
     - code and dfb known, abs(in) <= summer_range
   * - rnm_slicer
     - q = in > slicer_offset + trim[trim] + level[level] + mismatch, taken on the clock's rising
       edge and valid clock_to_q later
     - codes known

Each limiter is ``lim(x; L, p) = L sign(x) tanh(|x / L|^p)^(1/p)``, described under Limiters below. In
the summer, d is +1 when the other half's previous data decision (dfb) is 1 and -1 otherwise. The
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

The CTLE's delay tau is the all-pass (1 - s tau/2) / (1 + s tau/2), discretised in the same way
after the poles. Its magnitude is exactly 1, and its phase follows the pure delay within 0.5 degree
at 1.6 GHz for delays up to 45 ps (tb_ctle with delays of 10 to 45 ps). Gain and noise bandwidth are
therefore those of the biquad, and only the timing of the pulse moves.

CTLE delay
~~~~~~~~~~

The biquad is fitted to the magnitude of the CTLE's AC response, so it is minimum phase. The
transistor CTLE lags it, because of its poles beyond the fit band and its input switches, by 11 to
15 ps on the flat code and 25 to 33 ps on the boosting codes at tt, ss_cold and ff_cold. The gain
stage and the summer lag their single poles by about 1 ps, which the model leaves out. Without the
delay the model's pulse peaked about 30 ps before the transistor chain's, and the lane bench, which
takes its sampling instant from the model's peak, sampled the transistor lane before its own peak.
At ff_cold the model's eye then stood 17.1% above the transistor eye (lane bench of the CI run on
6729e43), and 8.1% with the delay (lane bench run with signoff sim in the working tree before
3b09249, at the 20 ps trapezoidal step).

The characterisation fits one delay a code. It minimises the error between the delayed biquad and
the measured response up to 1.6 GHz, weighted by the energy density of the family's pulses at the
receiver input (each pulse scaled to unit energy), and searches 0 to one UI. It prints
ctle_delay_ps_code0 to 7 and the rms phase error that is left, ctle_phase_error_deg_code0 to 7.

Parameters
----------

The file holds one record a line, a key followed by numbers, in any order. Lines that start with #
are comments. The package rnm_params reads it with ``load(path)`` and stops the run with ``$fatal``
and a message that names the key and the file when the file cannot be opened, when a key is missing,
unknown or repeated, when a record is short, when a counted record has the wrong count, when
samples_per_ui is not 16, when a limiter's amplitude or exponent is not positive, or when a CTLE
delay lies outside 0 to one UI. Units are SI and voltages are differential.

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
   * - pulse_02db, pulse_05db, pulse_08db, pulse_11db, pulse_14db, pulse_17db, pulse_30db
     - N, then N samples at UI/16 from t = 0
     - rnm_channel
   * - ctle
     - 8, then a0, fz, fp1 and fp2 for codes 0 to 7
     - rnm_ctle
   * - ctle_delay
     - 8, then the delay (s) of codes 0 to 7, from 0 to one UI
     - rnm_ctle
   * - ctle_limit, ctle_exponent, ctle_range
     - 1 each
     - rnm_ctle
   * - gain, summer
     - a0, fp, limit
     - rnm_gain, rnm_summer
   * - gain_exponent, summer_exponent
     - 1 each
     - rnm_gain, rnm_summer
   * - gain_low
     - a0, fp, limit of the gain stage at low gain
     - rnm_gain
   * - gain_low_exponent
     - 1
     - rnm_gain
   * - gain_range, summer_range
     - 1 each, gain_range for both gain settings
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

The pulse keys are the channels that makeflat.channel writes, the training family from 2 dB to
17 dB and the 30 dB channel beyond the CTLE's reach. Each is the differential voltage at the
receiver input for a +1 bit of the bench transmitter. The model holds them in slots 0 to 6 of
rnm_channel, in the order of the table, and keeps slot 7 (pulse_user) for a user's channel.

The characterisation finds these pulses from two AC decks. The receiver deck drives one receiver
input from rx_p and rx_n and gives its admittance Y_R and its transfer T_R to the pads. The
channel deck holds every channel behind the bench transmitter and gives each one's open-circuit
voltage V_oc and source impedance Z_S at rx_p and rx_n. The pads then follow as
V_pad = T_R (I + Z_S Y_R)^-1 V_oc, which is exact for an AC analysis and expands the receiver's
transistors once instead of once a channel.

User's pulse file
~~~~~~~~~~~~~~~~~

A user's channel enters as a pulse file, which the characterisation writes from a SPICE netlist
that defines ``.subckt NAME tx_p tx_n rx_p rx_n``. The netlist runs in the channel deck behind
the bench transmitter, exactly like the family, and meets the receiver input at the chosen
corner::

   PYTHONPATH=python build/venv/bin/python -m makeflat.characterise --corner tt --pulse-only \
     --channel FILE.spice --out DIR

This runs the receiver and channel decks alone, about 7 s of CPU at tt, and writes
DIR/pulse_user_tt.txt.
Without ``--pulse-only`` the whole characterisation runs with the user's channel in its channel
deck, and the pulse file is written beside the parameter file. A netlist with no subcircuit of
those four ports, or with two, or one that takes the name of a family channel from another file,
is refused before anything is simulated.

The file has comment lines, then three records in the parameter file's form.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - key
     - numbers
   * - corner_index
     - 1, the corner of the characterisation
   * - samples_per_ui
     - 1, must be 16
   * - pulse_user
     - N, then N samples at UI/16 from t = 0

``+rnm_pulse=FILE`` loads it into the user slot and selects that slot. The reader stops the run
with ``$fatal`` on the same faults as the parameter reader, and also when the file's corner_index
differs from that of the parameter set, because the pulse includes the pad, the termination and
the CTLE input at its own corner.

Limiters
--------

Every limiter of the model has the shape::

   lim(x; L, p) = L sign(x) tanh(|x / L|^p)^(1/p)

with the stage's own amplitude L and exponent p. Its slope at zero is 1, so the stage's gain is
a0 at small signals, and it approaches L for large inputs. At p = 1 it is L tanh(x / L), and a
larger p keeps it linear further and bends it more sharply, up to a hard clip at L. Its inverse
is ``L sign(y) atanh(|y / L|^p)^(1/p)``. The package rnm_params holds the shape, its inverse and its
slope, and logic_bench.limiters and makeflat.characterise compute the same shape in Python.

Tanh cannot follow the gain stage and the summer into full saturation. With the slope fixed at the
ac gain, the best single L missed their sweeps at tt and ss_cold by 161 to 197 mV and put the
saturated outputs 25 to 50% high, while the shape above follows them within about 5 mV over the
whole sweep.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - limiter
     - L
     - p
   * - rnm_ctle
     - twice the drop across one load of the CTLE at rest, from the operating point of the DC
       deck
     - minimax fit to the DC transfer from the pad at code 4, with that L and the slope fixed at
       code 4's a0
   * - rnm_gain
     - minimax fit to the gain stage's own sweep at each setting, with the slope fixed at that
       setting's ac a0
     - fitted with L
   * - rnm_summer
     - minimax fit to the summer's own sweep, with the slope fixed at its ac a0
     - fitted with L

The CTLE's limit is not taken from a DC sweep, because Rs degenerates the pair at DC and no sweep
that the pad can deliver switches its tails. At high frequency Cs bypasses Rs and a strong signal
steers the whole current of both tails into one load, so that load drops twice its share at rest
and the other none. The saturated differential output is therefore twice the drop at rest,
whatever the code. The exponent then keeps the model's CTLE as linear as the DC transfer over the
pad's reach. The characterisation fails when a stage saturates beyond the range of the stage after
it (the CTLE beyond gain_range, the gain stage beyond summer_range), so the limiters alone keep the
model's signals within the characterised sweeps.

The characterisation prints L and p of each limiter and its largest error (ctle_limit_error_mv over
the pad's sweep, and for the gain stage and the summer the errors inside the pad's reach and over
the whole sweep).

Gain setting
------------

The gain stage has a low-gain setting, a switched shunt across its load that its input gain_low
turns on, so that short channels do not drive the summer into compression. The characterisation
measures both settings in the same decks. In the AC deck a second gain stage at low gain hangs on
the outputs of the chain's CTLE at code 4 and drives its own pair of summers, so its a0 and pole
come from the same source as the high-gain ones. In the DC deck a low-gain copy of the stage
shares the source of the high-gain stage's own sweep, through the CTLE's output resistance at the
CTLE's common mode, since the gates draw no DC current. Both settings therefore come from one sweep
of the same input pair, share gain_range and are fitted like the high-gain stage. The
characterisation also fails when the low-gain stage saturates beyond summer_range, and it prints
the step between the settings as gain_low_step_db.

The committed parameter sets hold these values, high gain beside low gain.

=======  =============  ==============  ==============  ===========  ==========
corner   a0             pole (GHz)      L (mV)          p            step (dB)
=======  =============  ==============  ==============  ===========  ==========
tt       2.183, 1.055   5.19, 11.37     723.0, 325.6    1.63, 1.60   -6.32
ss_hot   2.327, 1.139   4.26, 9.10      822.3, 385.4    1.45, 1.45   -6.20
ss_cold  2.565, 1.391   4.56, 8.65      769.4, 393.2    1.68, 1.56   -5.32
ff_cold  2.126, 1.041   6.68, 14.60     627.3, 273.8    1.76, 1.72   -6.20
=======  =============  ==============  ==============  ===========  ==========

Assertions
----------

A range or unknown-value assertion calls ``rnm_params::fail``, which counts the failure and prints
the first ten with ``$error``. The run continues, and a final block in every model module stops it
with ``$fatal`` (exit status 1) when the count is not zero, so a run with any assertion failure
exits non-zero whichever way it ends.

In sampled mode the CTLE and gain stage run only during the pulse measurement. The lane then checks
at every sampling instant that the summer output sum, referred back through the limiters, keeps the
gain stage and the summer within their ranges. At start-up it prints, for each code and gain
setting, any node whose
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
gain_low                                     in         1      gain stage at low gain, 0 when
                                                               left unconnected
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
PARAMS               +rnm_params=FILE         DIR/params_tt.txt            parameter file
CORNER               +rnm_corner=NAME         none                         DIR/params_NAME.txt unless a
                                                                           file is given
none                 +rnm_params_dir=DIR      RNM_PARAMS_DIR               parameter folder DIR
CHANNEL              +rnm_channel=NAME        pulse_14db                   any pulse key of the file,
                                                                           or pulse_user
none                 +rnm_pulse=FILE          none                         user's pulse file, selects
                                                                           pulse_user
none                 +rnm_seed=N              1                            seed of noise and jitter
none                 +rnm_noiseless           off                          no noise or jitter
MODE                 +rnm_mode=NAME           sampled                      sampled or waveform
MISMATCH_D_EVEN and  +rnm_mismatch_d_even=V   0.0                          injected slicer offset
the three others     and the three others                                  (V), per slicer
none                 +rnm_wave=FILE           rnm_wave.txt                 waveform mode output
none                 +rnm_samples=FILE        not written                  summer output at each
                                                                           sampling instant
none                 +rnm_pulses=FILE         not written                  pulse response per code
none                 +rnm_cursors=FILE        not written                  phase and cursors per code
===================  =======================  ===========================  =========================

The parameter folder is the macro RNM_PARAMS_DIR, a quoted full path given at compile time
(``iverilog -DRNM_PARAMS_DIR='"/full/path/model/params"'``), so that a corner is found from any
working folder. Without the macro it is model/params, relative to the folder in which vvp runs, as
are all other paths. A channel other than pulse_user given together with +rnm_pulse stops the
run. CORNER and CHANNEL are untyped parameters
holding a string, because Icarus 13 passes a parent's parameter on to a string parameter only as a
literal.

Start-up and pulse measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At start-up the lane loads the parameters and measures the pulse response of every CTLE code at
both gain settings through a second chain of its own (channel, CTLE, gain stage and a summer at tap
0). That chain has a private clock at 1 fs a phase, so the measurement ends within about 120 ps of
simulated time and leaves the signal chain untouched. The probe symbol is 1e-3 of a bit, which
keeps every limiter linear. The summer's constant tap term is taken out as a baseline, and the
result is scaled back to a +1 bit. The sixteen responses are kept, indexed by set = 8 gain_low +
code, and a change of ctle_code or gain_low only selects another one.

For each code the sampling delay D is the sample of the largest magnitude of the summer output,
counted from the start of the bit at the channel input. The cursors are the samples D - 16 (h-1),
D (h0) and D + 16 i for i = 1 to 62. The start-up prints the phase (D mod 16), the delay and
h-1 to h2 of each code, first at high gain with the noise and then at low gain without it.

Sampled mode
~~~~~~~~~~~~

A word is evaluated at the rising edge of clk100 before it is driven. For each bit the linear
summer output is the sum of the 64 cursors times the bits (+1 or -1), read from eight 256-entry
tables indexed by eight bits each. The three limiters are then applied in turn, each referred back
through the gains that follow it, which treats the poles of the gain stage and the summer as fast
beside the pulse. The gain stage's a0_g, L_g and p_g are those of the setting in force::

   c = lim(s / (a0_g a0_s); L_c, p_c)
   g = lim(a0_g c; L_g, p_g)
   y = lim(a0_s g; L_s, p_s) - tap[dfe_tap] d

The slicers' thresholds are read from the four rnm_slicer instances once a word, and the data and
error bits are y compared with them. With cal set the sum s is zero. Bits sent before the first
word count as -1 in sampled mode and as 0 (the transmitter at its midpoint) in waveform mode, so
the two modes differ over the first pulse length.

Noise and jitter
~~~~~~~~~~~~~~~~

Sampled mode adds seeded Gaussian noise at each slicer input and seeded Gaussian jitter on each
sampling instant, so that sign-sign LMS sees a spread of samples and not only the gaps between
clusters of noiseless ones. Training still repeats exactly for a given seed.

The noise is 2 mV rms referred to the receiver input times the front end's peak gain at the
present CTLE code and gain setting, which is what the statistical eye (makeflat.stateye) puts at the data-slicer
input. The peak gain is the largest magnitude, DC included, of

   H(f) = a0 (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)) x a0_g / (1 + jf/fp_g) x a0_s / (1 + jf/fp_s)

from the CTLE input to the summer output, searched like the statistical eye on 200 points a
decade from four decades below the lowest corner to four decades above the highest, and refined
by golden section between the neighbours of the best point. The start-up prints the resulting
noise for each code in mV. Each of the four slicers draws its own noise. With cal set the summer output is
zero and the slicers see the noise alone.

The jitter is 8 ps rms, one draw for each bit, shared by the data and the error slicer of the
half that samples it. It moves the linear sum s by its slope at the sampling instant, the sum of
the slopes of h-1 to h6 signed by the bits like the cursors, and the move is carried through the
limiters by their slope at s. Each cursor's slope is the central difference of the pulse response
around it. Later cursors are left out because their slopes are a few uV/ps, 0.005 mV/ps rms in
sum on the 14 dB channel at tt against 0.35 mV/ps for h-1 to h6.

The draws come from ``$dist_normal`` on one seed, which +rnm_seed sets (1 by default). To keep the
run time, a bit draws its jitter and noise only when the summer output lies within eight standard
deviations of the combined noise and worst-case jitter of either threshold. Farther out no draw
can change a decision. The samples file and sample_value hold the summer output at the nominal
instant, without noise or jitter. +rnm_noiseless turns both off.

Waveform mode
~~~~~~~~~~~~~

Waveform mode stays free of noise and jitter, because the transistor lane that it is compared
with is simulated without them. The signal chain runs at 16 points a UI from the first sample
after start-up. The slicer clock of
bit n rises half a sample after sample 16 n + D of the present code, and the two summers take dfb
from the other half's data slicer, so the DFE runs on the model's own decisions. Each summer output
is written at every sample to the waveform file. A decision is read when its slicer next clocks,
two UI later.

Latency
~~~~~~~

With D_max the largest delay over the codes at both settings (in samples), the lane's latency is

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
delay[set]                         D in samples, set = 8 gain_low + code
cursor[set][i]                     h(i - 1) in V, i = 0 to 63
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

The pulses and cursors files hold the eight codes of one gain setting, which their first comment
line names. They are written at start-up and again whenever gain_low changes, so after a run they
hold the setting that was last in force, the trained one after training.

Testbenches and results
-----------------------

The testbenches are in tests/model/ and use the hand-made parameters of
tests/cases/model_params.txt, whose pulses are the seven channel models of the project with a
60 ps edge and a pad pole and whose other values are typical sizes, not a characterisation.
tests/test_model.py compiles and runs them with pytest and fails when iverilog or vvp is missing.

=================  ===============================================================================
testbench          checks
=================  ===============================================================================
tb_params          values read from the file, and a user's pulse file that copies pulse_14db.
                   pytest also feeds it a missing key (a family pulse among them), a short
                   record, a wrong count, a repeated key, an unknown key, samples_per_ui of 8 and
                   a missing file, and pulse files with the same faults, each of which must fail
                   with its message
tb_channel         a lone +1 bit returns the pulse, two shifted symbols superpose, and an empty
                   slot fails
tb_ctle            DC gain a0 on the flat code, the limiter, a code change while running, and
                   magnitude within 0.05 dB and phase within 1 degree of the analytic response
                   at 100 MHz, 800 MHz and 1.6 GHz for every code, without a delay and (from
                   pytest) with delays of 10 to 45 ps, one for each code
tb_gain_summer     limiters at DC, the gain stage's pole, and the sign of the tap for both values
                   of d and both signs of the code
tb_slicer          +10 mV offset decides 0 on +5 mV and 1 on +15 mV, trim sign, level on the
                   error slicer only, and the output delay of clock_to_q
tb_lane_modes      both modes on PRBS7 at code 5 with tap -8 agree within 3% of h0 at the
                   sampling instants, both return the sent words at latency L, and with cal set
                   the summer outputs fall to zero
tb_lane_sampled    PRBS15 error-free over 2,000 cycles at code 5, every one above level code 0
                   and none above level code 127
tb_lane_noise      ones counted at each slicer with tap 0 on a repeated word or with cal set,
                   for the noise and jitter checks below
tb_limiter         the shape, its inverse and its slope at four exponents, and the gain stage's
                   and summer's DC outputs, which pytest compares with the Python shape
tb_gain_low        the gain stage's output for 20 mV at each setting (39.94 and 19.97 mV), its
                   saturation and pole at low gain, and the return to high gain
tb_lane_gain_low   the lane on PRBS15 at code 1 with gain_low held or switched, for the cursor
                   and sample checks of tests/test_model.py
=================  ===============================================================================

pytest also makes the range and unknown-code assertions fire (CTLE and summer over range, unknown
tap code, trim and channel select) and checks that each run exits non-zero. It runs the lane on
pulse_30db, where errors are expected, checks the columns of every output file, and checks that
the sum of each code's pulse response over 16 equals the channel pulse's area times the chain's
DC gain of 1 within 0.5%.

A user's pulse file that copies pulse_14db must give the lane the same cursors as pulse_14db,
with +rnm_pulse alone and with +rnm_channel=pulse_user beside it. A pulse file of another corner,
a missing one, pulse_user without a file and an unknown channel must each stop the run. The noise
that the start-up prints must be 2.000 mV on the flat code 0, whose DC gain is 0.5 x 2 x 1, and
equal the statistical eye's noise at every code within 0.1%. With cal set and each slicer's
threshold moved by a multiple of the noise (1, -1, 0 and 2 standard deviations), the share of
ones at each slicer must be the Gaussian tail within 0.02, and a data one beside an error zero
must come as often as independent slicers give. On the repeated word 0011 at code 0, where each
even one sits on the steep edges of h-1 and h1, a threshold one combined deviation above the ones
(noise and jitter through the slope and the limiters, 1.45 times the noise alone) must pass half
of 15.9% of the even bits within 0.015. The same seed must repeat the counts, another seed must
change them, and +rnm_noiseless must remove them.

tests/test_model.py runs tb_gain_low and tb_lane_gain_low. At every code h0 at low
gain must lie between 0.48 and 0.56 of h0 at high gain (half the gain and twice the pole of the
test file), the samples must shrink by the same share, and after a switch to low gain during the
run the cursors file must equal that of a run held at low gain throughout. A missing gain_low or
gain_low_exponent key, a short gain_low record, a low-gain limit of zero and an unknown gain_low
must each stop the run.

The figures below were measured on this machine with the test parameters.

=======================================================  ===============================
result                                                   figure
=======================================================  ===============================
sampled minus waveform at 528 sampling instants, code 5  5.0 mV worst, 2.6 mV rms
(h0 = 364 mV, PRBS7, tap -8)
same with only the summer's limiter in sampled mode      55.6 mV worst, 37.4 mV rms
start-up (pulse measurement of 8 codes at two gain        2.7 s (pulse_14db), 3.6 s
settings)                                                (pulse_30db)
1 ms of sampled mode (100,000 cycles, 1.6 million UI),   53.9 s CPU, 51.3 s without noise
PRBS15 source and checker included                       and jitter
=======================================================  ===============================

The start-up and 1 ms figures come from ``tb_lane_sampled`` with ``+cycles=40`` and
``+cycles=100000`` while other jobs loaded all eight cores, which makes them larger than on an idle
machine. The pytest run of every testbench takes about 45 s.

Limits of the model
-------------------

Sampled mode is linear superposition with static limiters applied at the sampling instant, so it
departs from waveform mode where a limiter compresses fast edges. Only one pre-cursor is kept, and
the tail past h62 is dropped (1 mV in sum on the 14 dB test channel). The noise of sampled mode is
independent from bit to bit, the jitter is random only, and the model has no slicer metastability.
Its sampling phase follows the pulse peak of each code, where the transistor lane's clock phase is
fixed by its bench.
The model has no kickback of the slicers. In the transistor lane the clock edge pulls the summer
outputs towards zero from about 20 ps before the clock crossing for about 100 ps, which took about
5% off the transistor eye at ff_cold (design notes, "Limiter fits that were not applied").
