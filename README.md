# makeflat

makeflat is a 1.6 Gb/s NRZ receiver slice for a backplane SerDes on SKY130 at 1.8 V (1.71 V to
1.89 V, -40 C to 105 C). The signal enters at a 200 fF pad, is terminated in 50 ohm per side,
equalised by a source-degenerated CTLE with one zero and two poles, amplified by a resistively
loaded gain stage and summed with a one-tap DFE correction in two half-rate summers. Four StrongARM
slicers with offset trim sample the even and odd halves at 800 MHz (a data and an error slicer on
each), and TSPC 1:4 demultiplexers bring the bits down to 200 Mb/s for the training logic at
100 MHz.

```
pad -> rx_pad -> rx_term -> ctle -> gain_stage -+-> summer even -+-> slicer data even  -> demux4 -+
                                                |   ^ tap(d odd) +-> slicer error even -> demux4 -+-> logic
                                                +-> summer odd  -+-> slicer data odd   -> demux4 -+   (100 MHz)
                                                    ^ tap(d even) +-> slicer error odd -> demux4 -+
ck_p, ck_n 800 MHz -> clk_buf -> slicers, demux4      clk_div -> clk400, clk200, clk100
ibias 100 uA -> bias -> tails and DACs
```

Two commands set up the project and run it, on a machine with the tools listed under Tools:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages into build/venv, netlists the cells, draws the CTLE, characterises the blocks at tt, trains the logic on the model and runs the transistor lane over the 14 dB channel (about 20 CPU minutes) |
| `make check` | the tests of the project in parallel, with the synthesis check of the logic and the integration model's example |

`make signoff` then runs the sign-off command on both configurations, every bench at every corner.

The equaliser's code bank tracks channel loss at a nearly constant DC gain. Each code moves the zero
with a switched MIM bank, and two trim paths across Rs open at the upper codes so that the ratio of
the first pole to the zero rises with the code. The code then stands for one length of a family of
channels of the 14 dB construction, in roughly equal steps of boost at 800 MHz, while the DC gain
spans at most 1.5 dB. Code 0 is flat.

The demultiplexed bits follow one fixed word map. In each demux4, dout[0] is the oldest of its four
bits and dout[3] the newest, and the outputs change on the rising edge of clk200. In the 8-bit
rx_data word at 200 Mb/s, rx_data[2k] is even bit k and rx_data[2k+1] is the odd bit that follows it,
so rx_data[0] is the oldest bit. The error slicers' bits map onto rx_err in the same way. The lane
bench decodes with this map alone and searches only a global bit offset against the sent PRBS7.

## Training

The lane trains itself. At each corner the blocks are characterised from their transistor netlists
(makeflat.characterise), the real-number model in model/ takes those parameters, and the training
logic in rtl/ is closed around the model in Icarus. The logic trims the four slicers with the CTLE's
calibration switches on, ranks the CTLE codes by the inner eye that it measures with the error
slicers, trims again at the chosen code, adapts the DFE tap and the error level by sign-sign LMS,
and checks PRBS lock with zero errors over 4096 words. A code whose trained tap is negative by more
than an eighth of its trained level over-equalises the channel and is not eligible, so the code that
training keeps follows the channel's length. The sampled model adds seeded noise (2 mV rms at the
input, scaled by the front end's peak gain) and 8 ps rms of seeded jitter during training, so a run
repeats exactly and sign-sign LMS does not stop in a gap between clusters of samples. The model
bench trains over a family of channels of the 14 dB construction at 2, 5, 8, 11, 14 and 17 dB at
every corner. The transistor lane then runs on the codes
and trims that the logic found, with its sampling phase at the model's pulse peak for the chosen
code. The model's eye is compared with the transistor eye on the same bits and sampling instants,
and the lane's rx_data lines and clk100 are replayed through the real logic, whose words must equal
the sent bits.

The logic, its registers and its modes are described in doc/logic.rst, the model in doc/model.rst,
the logic bench in doc/logic_bench.rst and the crossed corners in doc/crossed_corners.rst.

## Results

Every figure here comes from one run of `.ci/run` on commit 6729e43 in a clean clone with an empty
HOME, which took 37 minutes on 8 cores and 154.2 CPU minutes in its child processes, within the aim
of 180 CPU minutes. `signoff run` ended SIGNOFF PASS on both signoff/ctle.toml and
signoff/makeflat.toml, whose spec check met all 39 items, and the five planted faults were each
caught by the same run. signoff/pending still lists five open findings of the design review.
The CTLE is simulated from its extracted layout (capacitance only) and every other block from its
schematic netlist. Model figures come from the real-number model with parameters characterised from
those netlists at the same corner. The codes are those that the real logic trained on the model at
each corner.

The transistor lane received PRBS7 over the 14 dB channel with 0 errors in 256 compared bits at
every corner, which shows an open eye but proves no low error rate. Its vertical eye at the
data-slicer input was 709 mV at ss_hot, its receive energy 14.7 pJ/bit at tt, and the model's eye
came within 17.1% of the transistor eye at every corner (worst at ff_cold). The replay of its lines
through the logic gave 0 errors at every corner. The sampling-phase margin at ss_hot is 0.678 UI.
The margin rows are estimates from the model's statistical eye, which assumes 8 ps rms random
jitter, 2 mV rms input noise over the front end's own noise bandwidth (7.6 mV rms at the slicer at
ss_hot) and a fixed slicer offset of 12 mV. [The datasheet](doc/datasheet.rst) lists every row with
its limit, figure, corners and source, the trained codes and the family. The lane's CPU time was
1.6 to 2.0 s a simulated bit.

Over the channel family the model trained every member at every corner, the trained code took 4 or
5 distinct values and never fell as the loss rose, the smallest margin from 2 to 14 dB was 0.569 UI
(ff_cold) and no member's trained tap fell below -0.15 of its level. The 2 dB member reached the
knee of the gain setting at ss_hot and ss_cold and trained at low gain there, on code 0 and code 1.
Every other member trained at high gain. On the 14 dB channel ss_cold kept code 6, because the
inner eye of code 7 was wider by only one level step. The transistor lane on the 2 dB member at
ss_cold (lane_short) received 0 errors in 256 bits on code 1 at low gain with an eye of 682 mV, the
model's eye within 8.9% of it and 0 replay errors.

The two stretch rows are printed by the model bench at every corner and gate nothing. Both are met
in the same run. Training ends 459 us to 467 us after reset, within the 1 ms of the stretch row, and
the margin over the 17 dB channel is at least 0.470 UI against 0.15 UI.

The logic's flow rows come from the flow bench of the same run. The routed logic has no violation,
and its worst slack with the 5% derate is 0.237 ns (setup) and 0.336 ns (hold) at the slow corner
and 2.069 ns (setup) and 0.155 ns (hold) at the fast corner, in 5,580 logic cells. The flow took
8.7 minutes on three threads.

![Summer outputs at tt](doc/images/eye_tt.png)

The eye above shows both summer outputs at tt over the 256 compared bits of the same run, plotted by
the lane bench. The same run's model bench plotted the training trace at tt
(doc/images/training_tt.png) and the bathtub at ss_hot (doc/images/bathtub_ss_hot.png), and its lane
bench the eye at ss_hot (doc/images/eye_ss_hot.png). The loss of the channel family, from 2 dB to
17 dB, and of the 30 dB channel beyond the CTLE's reach is plotted in doc/images/channel_loss.png by
`make channels`.

Open items, including every part of the specification not built yet and the findings of the design
review that wait for later releases, stand in signoff/pending, which CI prints.

## Logic ports and registers

The logic runs on clk100 alone, with an active-low reset that asserts asynchronously and releases
synchronously, and a register bus that is APB on clk100. Its ports, registers, modes and training
states are tabulated in the datasheet (doc/datasheet.rst), and their behaviour is described in
doc/logic.rst.

## Layout

The CTLE is the drawn block of this release. layout/ctle.tcl draws it in Magic with the kit's device
generators: the input pair common-centroid with dummies, the tails in interleaved rows under it, the
bank's MIM capacitors in two mirrored columns beside the source lines with the switches and
pull-downs between them, and Rs and its trims between the two source lines. `make layout` writes
build/layout/ctle.gds and the picture doc/images/ctle_layout.png. signoff/ctle.toml signs the block
off alone (DRC, LVS, capacitance extraction and its own row on the DC gain spread at tt, ss_hot and
ff_cold), and the layout key in signoff/makeflat.toml puts the extracted netlist into every bench
that uses the CTLE, the lane among them.

![CTLE layout](doc/images/ctle_layout.png)

## Logic flow

The training logic is placed and routed on sky130hd by the stock OpenROAD flow scripts in
$FLOW_HOME, from flow/config.mk and flow/constraint.sdc. The flow repairs timing at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with a 5% early and late
derate on cell and net delays. The input delays of rx_data and rx_err come from flow/io_delays.tcl,
which `make flow-delays` writes from the demux bench at every corner, and they take the same derate.
In the CI run on 6729e43 the rx lines changed 2.715 ns (ff_cold) to 2.940 ns (ss_cold) after the
clk100 edge before them, so ss_cold and not the slow corner sets the latest change. The bus,
reset and code ports leave a quarter of the clk100 period outside the logic on each side. The flow
bench (makeflat.flow) runs the flow in its run folder with three threads and times the routed design
again with flow/report.tcl, one corner at a time, with the run's own final SDC, propagated clocks
and extracted parasitics.

| figure | meaning |
|---|---|
| violations | sum of the five parts below |
| drc_violations | DRC markers left by the detailed router |
| antenna_violations | nets that break the antenna rule |
| slew_violations, cap_violations, fanout_violations | Liberty limit violators, slow and fast corners added |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | worst slack at each corner |
| derate_pct | the smaller of the early and late derate in the run's final SDC |
| cells, area_um2 | logic cells and their area, without fill, taps and diodes |
| flow_setup_slack_ns, flow_minutes | the flow's own final setup slack and its wall time |

The flow's own `make lvs` fails as installed on this machine (its deck can't read a resistor of the
cells' CDL), so it is not run and the routed logic has no LVS check. The worst setup path at the
slow corner is the combinational APB read from paddr to prdata.

## Integration model

The integration model for the chip team is makeflat_rx (model/makeflat_rx.sv). It has the lane's
pins (pad_p, pad_n, ck_p, ck_n, vdd, ibias) and every port of the training logic, and joins the
real-number lane model in sampled mode to the RTL of rx_logic. The pads carry the far-end
transmitter's bit as logic, one bit on each edge of the 800 MHz ck_p, because the model works on
pulse responses at the sampling instants. The corner is chosen with the CORNER parameter or
+rnm_corner=NAME from the parameter files that `make model-params` writes at tt, ss_hot, ss_cold and
ff_cold, which the model finds from any working folder through a path set at compile time. The
channel is chosen with CHANNEL or +rnm_channel among the family, and a user's channel enters as a
pulse file with +rnm_pulse=FILE, written at the corner by the characterisation from a fitted
netlist. A model range assertion fails the run. `make integration` runs the example testbench at tt
from a temporary folder, once over the 14 dB channel and once on the pulse of the 17 dB channel's
own Touchstone file fitted by the user-channel path, and checks 8192 words free of errors each time.
`make check` runs it. doc/integration.rst is the guide.

## A user's channel

A chip team's own backplane comes in as a four-port Touchstone file referred to 50 ohm, from 0 Hz
or at most 50 MHz up to at least 3.2 GHz. `make user-channel TOUCHSTONE=FILE PORTS="a b c d"`
vector-fits it with scikit-rf into a SPICE subcircuit with the ports of the project's channels, named
user_ and the file's stem in lower case with other characters turned into _. The bulk delay is taken
out of the transfer terms only and put back as a lossless line on the incident wave that drives
them, so SDD11 and SDD22 keep their measured timing. The far end's echo in the reflection terms of a
long channel is fitted in pieces, each behind a line of its round-trip delay. Without a 0 Hz point,
DC comes from a trend of each leg's loss over the 100 MHz after the first point, and a first point
more than 0.5 dB off that trend is brought to it for the fit and left out of the checks. The fit
prints its checks (SDD21 within 0.5 dB and SDD22 within 0.02 of the file to 3.2 GHz, the pulse in
ngspice against an inverse FFT of the file's SDD21) and, without a limit, SDD11 against the file,
each leg's DC, the fastest pole and the transient cost of the channel alone.

A garbled or non-passive file, a band that starts above 50 MHz or ends below 3.2 GHz, a step too
coarse for the thru's delay (with the step that it needs), a port order whose thru terms are not the
largest and a fit that stays active after enforcement are refused with a plain message. `make
user-budget`, `make user-model` and `make user-lane` then run the budget, the model bench and the
lane bench at CORNER on the fitted channel. The datasheet's section on bringing your own channel
gives the tolerances. The generated cases of the tests (tests/cases/ts_*.s4p, written by `make
touchstone-cases`) pass every check, or are refused where they are meant to be, except
ts_start_50mhz, a listed miss. It starts at 50 MHz, its DC comes out 1.0 dB high, and its pulse peak
(189.30 mV against 187.29 mV) and cursors miss the limit of 1.87 mV (tests/test_user_cases.py with
the fit of 78863be), so a start at 10 MHz or below is to be preferred. A fitted channel also costs
the transistor lane about eight times the Newton iterations of the ladder, for a cause not yet
found, and make user-lane on the reflective case at ss_hot ran past its 40-minute limit (working
tree before 78863be).

## Tools

The sign-off command `signoff` is a tool that this project needs. Its last line is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending. Besides it the build uses ngspice 45, xschem, Magic, KLayout, Icarus Verilog 13
(iverilog and vvp), Yosys with its built-in read_slang, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, the SKY130 PDK under $PDK_ROOT and Python 3.11 with venv. The Makefile installs the
Python packages named in requirements.txt, at the versions pinned there, into build/venv. `make
check` runs pytest with pytest-xdist on TEST_JOBS workers (one a core by default), each test file on
one worker.

| command | what it does |
|---|---|
| `make layout` | draws the CTLE in Magic into build/layout/ctle.gds and renews doc/images/ctle_layout.png |
| `make lane` | the lane bench at tt: characterise, train on the model, then the transistor lane over the 14 dB channel |
| `make model` | the model bench at tt: characterise, train, statistical eye and link budget |
| `make logic` | the logic bench around the model's committed tt parameters |
| `make flow` | the flow bench: the logic through the stock OpenROAD flow on sky130hd, timed again at the slow and fast corners (about 9 minutes on three threads) |
| `make flow-delays` | regenerates flow/io_delays.tcl from the demux bench at every corner |
| `make integration` | the integration model's example testbench at tt from a temporary folder, on the 14 dB channel and on a fitted user channel's pulse |
| `make user-channel` | fits a four-port Touchstone file (TOUCHSTONE, PORTS) into build/user_channel/ |
| `make user-budget` | the link budget of the same file |
| `make user-model`, `make user-lane` | the model bench and the lane bench at CORNER on the fitted channel, outside CI |
| `make touchstone-cases` | regenerates the four-port Touchstone cases of the user-channel tests in tests/cases/ |
| `make check` | the tests as CI runs them, with the synthesis check of the logic and the integration example |
| `make rtl-check` | Yosys reads the logic with read_slang and fails on a latch, a multiple driver or an unknown port |
| `make model-params` | regenerates model/params/params_CORNER.txt from the model bench at each corner (the tt set is the logic bench's) |
| `make ctle-codes` | regenerates the budget's CTLE code table tests/cases/ctle_codes_tt.csv from ctle_ac at tt |
| `make channels` | regenerates the channel netlists and Touchstone files in channel/ |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make convergence` | the convergence run of the lane's integration setting, at ff_cold and ss_cold on the 14 dB and 2 dB channels, into build/convergence/ (hours, outside CI, JOBS processes at once) |
| `make signoff` | `signoff run` on signoff/ctle.toml and signoff/makeflat.toml, every bench at every corner |

CI runs `.ci/run`, which builds everything, draws the layout, runs `make check`, runs `signoff run`
on each configuration in signoff/ and prints signoff/pending.

## Repository

| folder | contents |
|---|---|
| cells/ | one xschem schematic per analog leaf |
| lane/ | rx_afe and rx_lane, hand-written SPICE above the leaves, and bench-only stand-ins |
| benches/ | block benches (ngspice decks), the characterisation decks in benches/model/, the replay testbench and the crossed-corner configuration |
| channel/ | channel netlists and Touchstone files, generated by makeflat.channel |
| layout/ | the Magic script of the CTLE and the script of its picture |
| rtl/ | the training logic in SystemVerilog, top module rx_logic |
| flow/ | the stock OpenROAD flow's configuration, constraints and read-back script for the logic |
| model/ | the real-number model, its training testbench, the integration model makeflat_rx with its example, and the parameter sets of the four corners |
| python/makeflat/ | channel generator, budget, characterisation, statistical eye, lane, model, logic and flow benches, and the input delays of the flow |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and testbenches; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | datasheet, design review, design notes, logic, model, integration model, logic bench, crossed corners, plots |
