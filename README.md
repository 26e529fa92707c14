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
and checks PRBS lock with zero errors over 4096 words. The transistor lane then runs on the codes
and trims that the logic found, with its sampling phase at the model's pulse peak for the chosen
code. The model's eye is compared with the transistor eye on the same bits and sampling instants,
and the lane's rx_data lines and clk100 are replayed through the real logic, whose words must equal
the sent bits.

The logic, its registers and its modes are described in doc/logic.rst, the model in doc/model.rst,
the logic bench in doc/logic_bench.rst and the crossed corners in doc/crossed_corners.rst.

## Results

Every figure below comes from one run of `.ci/run` on commit c9ca13b in a clean clone with an empty
HOME, which took 32 minutes on 8 cores. `signoff run signoff/ctle.toml` ended SIGNOFF PASS and
`signoff run signoff/makeflat.toml` SIGNOFF OPEN, exit 0, with only the flow's rows failing, all of
them in signoff/pending. The CTLE is simulated from its extracted layout (capacitance only) and every
other block from its schematic netlist. Model figures come from the real-number model with
parameters characterised from those netlists at the same corner. The codes are those that the real
logic trained on the model at each corner.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| PRBS7 errors over the 14 dB channel, typical | 0 bits | 0 of 304 bits | tt | transistors, extracted CTLE, trained codes |
| PRBS7 errors over the 14 dB channel, every corner | 0 bits | 0 of 304 bits at each corner | tt, ss_hot, ss_cold, ff_cold | transistors, extracted CTLE, trained codes |
| bits compared | at least 254 | 304 | every corner | transistors, extracted CTLE |
| vertical eye at the data-slicer input | at least 60 mV | 712 mV | ss_hot | transistors, extracted CTLE |
| receive energy, clock buffers included | at most 25 pJ/bit | 14.7 pJ/bit | tt | transistors, extracted CTLE |
| CTLE boost at 800 MHz, lowest code | at most 2 dB | 0.68 dB | ss_hot | extracted CTLE |
| CTLE boost at 800 MHz, highest code | at least 6 dB | 11.1 dB | ss_hot | extracted CTLE |
| differential return loss to 1.6 GHz | at least 12 dB | 17.8 dB (worst, ff_cold) | every corner | transistors, extracted CTLE |
| slicer offset after trim, 30 seeds | at most 12 mV | 2.2 mV (worst) | tt | extracted CTLE, other blocks schematic |
| slicer offset before trim, 30 seeds | printed | 0.9 mV to 53.6 mV | tt | extracted CTLE, other blocks schematic |
| sampling-phase margin at 1e-12 | at least 0.25 UI | 0.688 UI | ss_hot | model (estimate) |
| model eye against transistor eye | at most 20% | 8.6% (worst, ff_cold) | every corner | model and transistors |
| training time (stretch) | at most 1 ms | 455 to 466 us | every corner | model |
| margin over the 17 dB channel (stretch) | at least 0.15 UI | 0.458 UI (worst, ff_cold) | every corner | model (estimate) |
| logic bench failures and cases | 0, at least 6 | 0 of 17 cases | no corner | logic on the model at tt |
| DC gain spread over the codes, CTLE alone (own row of signoff/ctle.toml) | at most 1.5 dB | 1.21 dB (worst) | tt, ss_hot, ff_cold | extracted CTLE |
| smallest step of boost between codes 1 to 7 | at least 0.5 dB (own row) | 0.64 dB | ss_hot | extracted CTLE |
| largest step of boost between codes 1 to 7 | at most 1.5 dB (own row) | 1.24 dB | ss_cold | extracted CTLE |
| DC gain spread over the codes | at most 1.5 dB (own row) | 1.23 dB | ss_cold | extracted CTLE |
| DC path of a selected bank node to VSS | at most 100 kohm (own row) | 4.7 kohm (worst) | every corner | extracted CTLE |
| on-resistance of the code[2] bank switch | at most 60 ohm (own row) | 22.3 ohm | ss_cold | extracted CTLE |
| level DAC headroom over the main cursor | at least 1.3 (own row) | 1.64 (worst) | ss_cold | model parameters from the extracted CTLE and schematics |
| lane words replayed through the logic | 0 bits wrong (own row) | 0 of 288 at each corner | every corner | transistors, extracted CTLE |
| centre-tap settling after power-up | at most 300 us (own row) | 231 us | ss_cold | extracted CTLE, other blocks schematic |
| DFE loop slack | at least 0 ps (own row) | 103 ps | ss_hot | schematic |
| pad baseline when the compare opens | at most 5 mV (own row) | 0.34 mV (worst) | every corner | transistors, extracted CTLE |
| demultiplexer bits out of place | 0 (own row) | 0 of 224 | every corner | schematic |
| flow violations, slack, derate | 0, 0 ns, 5% | not measured | | no flow yet |

The PRBS runs simulate 304 compared bits at each corner after the pad baseline has settled within
5 mV, so they show no low error rate. ngspice's devices are noiseless in a transient run. The margin
rows are estimates from the model's statistical eye, which assumes 8 ps rms random jitter, 2 mV rms
input noise over the front end's own noise bandwidth (7.6 mV rms at the slicer at ss_hot) and a
fixed slicer offset of 12 mV. The four planted faults were each caught by the same run.

| corner | CTLE code | DFE tap | level | trims (data even, odd, error even, odd) | model h0 at the summer | transistor eye | model eye | budget's code |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | -9 | 54 | +1, +1, +1, +1 | 351 mV | 545 mV | 555 mV | 7 |
| ss_hot | 7 | -11 | 66 | +1, +1, +1, +1 | 470 mV | 712 mV | 701 mV | 7 |
| ss_cold | 7 | -8 | 68 | +1, +1, +1, +1 | 515 mV | 763 mV | 730 mV | 7 |
| ff_cold | 7 | -4 | 46 | +2, +2, +2, +2 | 283 mV | 399 mV | 433 mV | 7 |

The 14 dB channel trains on code 7 at every corner, and so does its 17 dB variant. The inner eye
that the logic ranks by still grows up to the highest code on the 14 dB channel, which ends with a
negative tap (the code over-equalises the first post-cursor), while the 17 dB channel ends with a
tap near zero. The budget now picks code 7 as well. The lane's CPU time was 2.2 to 2.7 s a
simulated bit in this run.

![Summer outputs at tt](doc/images/eye_tt.png)

The eye above shows both summer outputs at tt over the 304 compared bits of the same run, plotted by
the lane bench. The same run's model bench plotted the training trace at tt
(doc/images/training_tt.png) and the bathtub at ss_hot (doc/images/bathtub_ss_hot.png). The loss of
the three channel models (14 dB, its 17 dB variant and the 30 dB channel beyond the CTLE's reach) is
plotted in doc/images/channel_loss.png by `make channels`.

Open items, including every part of the specification not built yet, stand in signoff/pending,
which CI prints.

## Logic ports and registers

The logic runs on clk100 alone, with an active-low reset that asserts asynchronously and releases
synchronously. Trims and the tap are in sign and magnitude (the top bit set for a negative value).

| port | dir | width | meaning |
|---|---|---|---|
| clk100 | in | 1 | word clock from clk_div |
| rst_n | in | 1 | active-low reset |
| rx_data, rx_err | in | 8 each | 200 Mb/s data and error bits in the word map above |
| psel, penable, pwrite | in | 1 each | APB on clk100 |
| paddr | in | 6 | register number |
| pwdata | in | 16 | write data |
| prdata | out | 16 | read data |
| pready | out | 1 | always 1 |
| word | out | 16 | received word, word[0] the oldest bit |
| ctle_code | out | 3 | CTLE code |
| dfe_tap | out | 7 | DFE tap, [6] sign, [5:0] magnitude |
| dlev | out | 7 | error-slicer level |
| trim_d_even, trim_d_odd, trim_e_even, trim_e_odd | out | 6 each | slicer offset trims, [5] sign, [4:0] magnitude |
| cal | out | 1 | CTLE calibration switches, set in both offset passes |
| trained, train_fail | out | 1 each | status flags |

| reg | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | [1:0] mode (0 auto-train, 1 forced, 2 frozen, 3 tracking), [2] restart, [3] PRBS15 |
| 0x01 | STATUS | ro | | [0] trained, [1] train_fail, [2] PRBS lock, [6:4] state, [10:8] fail cause |
| 0x02 | WAIT_CYCLES | rw | 30000 | clk100 cycles in WAIT (300 us) |
| 0x03 | TIMEOUT_OFFSET | rw | 128 | time-out of each offset pass, units of 16 cycles |
| 0x04 | TIMEOUT_CTLE | rw | 2400 | time-out of the CTLE search, units of 16 cycles |
| 0x05 | TIMEOUT_LMS | rw | 512 | time-out of LMS, units of 16 cycles |
| 0x06 | TIMEOUT_CHECK | rw | 512 | time-out of CHECK, units of 16 cycles |
| 0x07 | MIN_EYE | rw | 8 | smallest accepted best inner eye, level codes |
| 0x08 to 0x0C | FORCE_CTLE, FORCE_TAP, FORCE_LEVEL, FORCE_TRIM_D, FORCE_TRIM_E | rw | 0 | codes of forced mode (trims: even in [5:0], odd in [13:8]) |
| 0x10 | CODES | ro | | [2:0] ctle_code, [14:8] dfe_tap |
| 0x11 | LEVEL | ro | | [6:0] dlev, [14:8] best inner eye |
| 0x12, 0x13 | TRIM_D, TRIM_E | ro | | even in [5:0], odd in [13:8] |
| 0x14, 0x15 | ERRORS_LOW, ERRORS_HIGH | ro | | 32-bit saturating PRBS error count |
| 0x16 | EYE_CODE | rw | 0 | write [2:0] to select a code, read [14:8] its inner eye (127 for no result) |

The states are 0 IDLE, 1 WAIT, 2 OFFSET, 3 CTLE, 4 OFFSET2, 5 LMS, 6 CHECK and 7 DONE. A time-out or
a failed CHECK sets train_fail, records the state in STATUS[10:8] and leaves every code as it is.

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

## Tools

The sign-off command `signoff` is a tool that this project needs. Its last line is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending. Besides it the build uses ngspice 45, xschem, Magic, KLayout, Icarus Verilog 13
(iverilog and vvp), Yosys with its built-in read_slang, the SKY130 PDK under $PDK_ROOT and Python
3.11 with venv. The Makefile installs the Python packages named in requirements.txt, at the versions
pinned there, into build/venv.

| command | what it does |
|---|---|
| `make layout` | draws the CTLE in Magic into build/layout/ctle.gds and renews doc/images/ctle_layout.png |
| `make lane` | the lane bench at tt: characterise, train on the model, then the transistor lane over the 14 dB channel |
| `make model` | the model bench at tt: characterise, train, statistical eye and link budget |
| `make logic` | the logic bench around the model's committed tt parameters |
| `make check` | the tests as CI runs them, with the synthesis check of the logic |
| `make rtl-check` | Yosys reads the logic with read_slang and fails on a latch, a multiple driver or an unknown port |
| `make model-params` | regenerates model/params/params_tt.txt, the logic bench's parameter set, from the model bench at tt |
| `make ctle-codes` | regenerates the budget's CTLE code table tests/cases/ctle_codes_tt.csv from ctle_ac at tt |
| `make channels` | regenerates the channel netlists and Touchstone files in channel/ |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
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
| model/ | the real-number model, its training testbench and the committed tt parameter set |
| python/makeflat/ | channel generator, budget, characterisation, statistical eye, lane, model and logic benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and testbenches; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | design review, design notes, logic, model, logic bench, crossed corners, plots |
