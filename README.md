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

Every figure here comes from one run of `.ci/run` on commit 9c8a78a in a clean clone with an empty
HOME, which took 66 minutes (3973 s) on 8 cores and 289.8 CPU minutes in its child processes. That
is over the aim of 180 CPU minutes by 110 minutes, and the five transistor-lane runs at their 10 ps
step took 131 CPU minutes of it. `signoff run` ended SIGNOFF PASS on both signoff/ctle.toml and
signoff/makeflat.toml, whose spec check met all 39 items, and the six planted faults were each
caught by the same run. signoff/pending listed seven open findings of the design review in that
run. It now also holds four items found by that run and the work around it: the CI time, the model's agreement on the 2 dB member against the project's aim of 10%, the fitted channel's cost in make user-lane, and the Touchstone case that starts at 50 MHz. The CTLE is simulated from its extracted layout (capacitance only) and every other block from
its schematic netlist. Model figures come from the real-number model with parameters characterised
from those netlists at the same corner. The codes are those that the real logic trained on the
model at each corner. In the source column, transistors stands for the transistor lane, extracted
CTLE for a block bench that contains the extracted CTLE, and schematic for one without it.

| row | limit | figure | corners | source | run |
|---|---|---|---|---|---|
| prbs_typical | at most 0 bits | 0 in 256 bits | tt | transistors | 9c8a78a, lane |
| prbs_corners | at most 0 bits | 0 in 256 bits at each corner | all four | transistors | 9c8a78a, lane |
| prbs_bits | at least 254 | 256 at each corner | all four | transistors | 9c8a78a, lane |
| eye_height | at least 60 mV | 729.4 mV | ss_hot | transistors | 9c8a78a, lane |
| energy | at most 25 pJ/bit | 14.7 pJ/bit | tt | transistors | 9c8a78a, lane |
| model_agreement | at most 20% | 8.34% (2.74% to 8.34%) | all four, worst ff_cold | model against transistors | 9c8a78a, lane |
| ctle_boost_lowest_code | at most 2 dB | 0.68 dB | ss_hot | extracted CTLE | 9c8a78a, ctle_ac |
| ctle_boost_highest_code | at least 6 dB | 11.1 dB | ss_hot | extracted CTLE | 9c8a78a, ctle_ac |
| return_loss | at least 12 dB | 17.8 dB (17.8 dB to 20.2 dB) | all four, worst ff_cold | extracted CTLE | 9c8a78a, rx_input |
| slicer_offset_trimmed | at most 12 mV | 2.16 mV (sample 4 of 30) | tt | extracted CTLE | 9c8a78a, slicer_trim |
| slicer_offset_untrimmed (stretch) | printed, no limit | 0.12 mV to 52.6 mV (worst sample 14 of 30) | tt | extracted CTLE | 9c8a78a, slicer_trim |
| phase_margin | at least 0.25 UI | 0.673 UI (estimate) | ss_hot | model | 9c8a78a, model |
| training_time (stretch) | at most 1000 us | 469 us (466 us to 469 us) | all four, worst ss_cold | model | 9c8a78a, model |
| margin_17db (stretch) | at least 0.15 UI | 0.470 UI (0.470 UI to 0.642 UI, estimate) | all four, worst ff_cold | model | 9c8a78a, model |
| family_untrained | at most 0 | 0 at each corner | all four | model | 9c8a78a, model |
| family_code_falls | at most 0 | 0 at each corner | all four | model | 9c8a78a, model |
| family_code_span | at least 4 | 4 (4 to 5) | all four, worst tt, ss_cold and ff_cold | model | 9c8a78a, model |
| family_margin | at least 0.25 UI | 0.569 UI (0.569 UI to 0.685 UI, estimate) | all four, worst ff_cold | model | 9c8a78a, model |
| family_overequalised | at most 0 | 0 at each corner | all four | model | 9c8a78a, model |
| logic_bench | at most 0 | 0 | no corner | logic | 9c8a78a, logic |
| logic_cases | at least 6 | 24 | no corner | logic | 9c8a78a, logic |
| flow_violations | at most 0 | 0 | kit's slow and fast corners | logic | 9c8a78a, flow |
| setup_slack_slow | at least 0 ns | 0.239 ns | kit's slow corner | logic | 9c8a78a, flow |
| hold_slack_slow | at least 0 ns | 0.315 ns | kit's slow corner | logic | 9c8a78a, flow |
| setup_slack_fast | at least 0 ns | 2.085 ns | kit's fast corner | logic | 9c8a78a, flow |
| hold_slack_fast | at least 0 ns | 0.132 ns | kit's fast corner | logic | 9c8a78a, flow |
| flow_derate | at least 5% | 5% | kit's slow and fast corners | logic | 9c8a78a, flow |
| level_headroom | at least 1.3 | 1.65 (1.65 to 2.64) | all four, worst ss_cold | model | 9c8a78a, model |
| prbs_short | at most 0 bits | 0 in 256 bits | ss_cold | transistors | 9c8a78a, lane_short |
| prbs_short_bits | at least 254 | 256 | ss_cold | transistors | 9c8a78a, lane_short |
| model_agreement_short | at most 20% | 10.68% | ss_cold | model against transistors | 9c8a78a, lane_short |
| lane_replay_short | at most 0 bits | 0 in 240 bits | ss_cold | transistors, then logic | 9c8a78a, lane_short |
| ctle_step_min | at least 0.5 dB | 0.64 dB | all four, worst ss_hot | extracted CTLE | 9c8a78a, ctle_block |
| ctle_step_max | at most 1.5 dB | 1.24 dB | all four, worst ss_cold | extracted CTLE | 9c8a78a, ctle_block |
| ctle_a0_spread | at most 1.5 dB | 1.23 dB | all four, worst ss_cold | extracted CTLE | 9c8a78a, ctle_block |
| ctle_bank_dc_path | at most 100 kohm | 4.66 kohm | all four, worst ss_hot | extracted CTLE | 9c8a78a, ctle_block |
| ctle_switch_ron | at most 60 ohm | 22.3 ohm | ss_cold | extracted CTLE | 9c8a78a, ctle_block |
| vcm_settle | at most 300 us | 231 us | ss_cold | extracted CTLE | 9c8a78a, rx_input |
| dfe_loop_slack | at least 0 ps | 103 ps (103 ps to 289 ps) | all four, worst ss_hot | schematic | 9c8a78a, dfe_loop |
| lane_baseline | at most 5 mV | 0.48 mV (0.44 mV to 0.48 mV) | all four, worst tt | transistors | 9c8a78a, lane |
| demux_order | at most 0 bits | 0 in 224 bits at each corner | all four | schematic | 9c8a78a, demux |
| lane_replay | at most 0 bits | 0 in 240 bits at each corner | all four | transistors, then logic | 9c8a78a, lane |
| ctle_a0_spread (signoff/ctle.toml) | at most 1.5 dB | 1.21 dB (1.18 dB to 1.21 dB) | tt, ss_hot, ff_cold, worst tt | extracted CTLE | 9c8a78a, ctle_block |

The transistor lane received PRBS7 over the 14 dB channel with 0 errors in 256 compared bits at
every corner, which shows an open eye but proves no low error rate. It integrates with the
trapezoidal rule at a 10 ps maximum step, the setting that a convergence run chose (design notes,
Integration setting of the lane). Halving that step moved the eye by at most 0.6% and the model
agreement by at most 0.6 points, which is the numerical spread of the lane's figures. The vertical
eye at the data-slicer input was 729.4 mV at ss_hot, the receive energy 14.7 pJ/bit at tt, and the
model's eye came within 8.34% of the transistor eye at every corner (worst at ff_cold). The replay of
the lane's lines through the logic gave 0 errors at every corner. The sampling-phase margin at
ss_hot is 0.673 UI. The margin rows are estimates from the model's statistical eye, which assumes
8 ps rms random jitter, 2 mV rms input noise over the front end's own noise bandwidth (7.6 mV rms at
the slicer at ss_hot) and a fixed slicer offset of 12 mV. [The datasheet](doc/datasheet.rst) lists
every row with its quantity, the trained codes and the family. The lane's CPU time was 3.5 to 3.9 s
a simulated bit.

Over the channel family the model trained every member at every corner, the trained code took 4 or
5 distinct values and never fell as the loss rose, the smallest margin from 2 to 14 dB was 0.569 UI
(ff_cold) and no member's trained tap fell below -0.15 of its level (the lowest was -0.130, 11 dB at
ss_hot). The 2 dB member reached the knee of the gain setting at ss_hot and ss_cold and trained at
low gain there, on code 0 and code 1. Every other member trained at high gain. The 14 dB channel
trained on code 7, the budget's code, at every corner. The transistor lane on the 2 dB member at
ss_cold (lane_short) received 0 errors in 256 bits on code 1 at low gain with an eye of 672.9 mV,
the model's eye within 10.7% of it and 0 replay errors, at the same integration setting.

The two stretch rows are printed by the model bench at every corner and gate nothing. Both are met
in the same run. On the 14 dB channel training ends 466 us to 469 us after reset, within the 1 ms of
the stretch row, and the margin over the 17 dB channel is at least 0.470 UI against 0.15 UI.

The logic's flow rows come from the flow bench of the same run. The routed logic has no violation,
and its worst slack with the 5% derate is 0.239 ns (setup) and 0.315 ns (hold) at the slow corner
and 2.085 ns (setup) and 0.132 ns (hold) at the fast corner, in 5,693 logic cells. The flow took
21.9 minutes of wall time and 36.8 CPU minutes on three threads, beside the run's other benches.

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
In the CI run on 9c8a78a the rx lines changed 2.715 ns (ff_cold) to 2.940 ns (ss_cold) after the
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
each leg's DC, the fastest pole, the transient cost of the channel alone and its cost behind the
receiver's input cells.

A garbled or non-passive file, a band that starts above 50 MHz or ends below 3.2 GHz, a step too
coarse for the thru's delay (with the step that it needs), a port order whose thru terms are not the
largest and a fit that stays active after enforcement are refused with a plain message. `make
user-budget`, `make user-model` and `make user-lane` then run the budget, the model bench and the
lane bench at CORNER on the fitted channel. The datasheet's section on bringing your own channel
gives the tolerances. The generated cases of the tests (tests/cases/ts_*.s4p, written by `make
touchstone-cases`) pass every check, or are refused where they are meant to be, except
ts_start_50mhz, a listed miss. It starts at 50 MHz, its DC comes out 1.0 dB high, and its pulse peak
(189.30 mV against 187.29 mV) and cursors miss the limit of 1.87 mV (tests/test_user_cases.py with
the fit of 78863be), so a start at 10 MHz or below is to be preferred. make user-lane on the
reflective case at ss_hot ran past its 40-minute limit (working tree before 78863be). Most of that
cost came from the fitted subcircuit's port frame, which is now built of voltage-controlled sources
only, and make user-lane has not been run again since.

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
