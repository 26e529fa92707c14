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

The equaliser's code bank tracks channel loss at a constant DC gain. Rs is fixed, so A0 holds over
the codes, and each code moves the zero with a switched MIM bank so that the code stands for one
length of a family of channels of the 14 dB construction. Code 0 is flat.

The demultiplexed bits follow one fixed word map. In each demux4, dout[0] is the oldest of its four
bits and dout[3] the newest, and the outputs change on the rising edge of clk200. In the 8-bit
rx_data word at 200 Mb/s, rx_data[2k] is even bit k and rx_data[2k+1] is the odd bit that follows it,
so rx_data[0] is the oldest bit. The error slicers' bits map onto rx_err in the same way. The lane
bench decodes with this map alone and searches only a global bit offset against the sent PRBS7.

## Results

Every figure below comes from one run of `.ci/run` on commit 4bb7ec3 in a clean clone
(`signoff run signoff/makeflat.toml`, verdict SIGNOFF OPEN), and every block was simulated as its
schematic netlist with transistors. No block is drawn yet, so no figure comes from an extracted
layout, and no real-number model exists yet.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| PRBS7 errors over the 14 dB channel, typical | 0 bits | 0 of 304 bits | tt | transistors, schematic |
| PRBS7 errors over the 14 dB channel, every corner | 0 bits | 0 of 304 bits at each corner | tt, ss_hot, ss_cold, ff_cold | transistors, schematic |
| bits compared | at least 254 | 304 | every corner | transistors, schematic |
| vertical eye at the data-slicer input | at least 60 mV | 720 mV | ss_hot | transistors, schematic |
| receive energy, clock buffers included | at most 25 pJ/bit | 14.6 pJ/bit | tt | transistors, schematic |
| CTLE boost at 800 MHz, lowest code | at most 2 dB | 0.56 dB | ss_hot | schematic |
| CTLE boost at 800 MHz, highest code | at least 6 dB | 10.6 dB | ss_hot | schematic |
| differential return loss to 1.6 GHz | at least 12 dB | 18.3 dB (worst) | every corner | transistors, schematic |
| slicer offset after trim, 30 seeds | at most 12 mV | 2.2 mV (worst) | tt | schematic |
| slicer offset before trim, 30 seeds | printed | 0.3 mV to 40.3 mV | tt | schematic |
| centre-tap settling after power-up | at most 300 us (own row) | 228 us | ss_cold | schematic |
| DFE loop slack | at least 0 ps (own row) | 102 ps | ss_hot | schematic |
| pad baseline when the compare opens | at most 5 mV (own row) | 0.34 mV (worst) | every corner | transistors, schematic |
| demultiplexer bits out of place | 0 (own row) | 0 of 224 | every corner | schematic |
| model eye against transistor eye | at most 20% | not measured | | no model yet |
| sampling-phase margin at 1e-12 | at least 0.25 UI | not measured | | no model yet |
| training time (stretch) | at most 1 ms | not measured | | no model or logic yet |
| margin over the 17 dB channel (stretch) | at least 0.15 UI | not measured | | no model yet |
| logic bench failures and cases | 0, at least 6 | not measured | | no logic yet |
| flow violations, slack, derate | 0, 0 ns, 5% | not measured | | no logic or flow yet |

The PRBS runs simulate 304 bits at each corner after the pad baseline has settled within 5 mV, so
they show no low error rate. ngspice's devices are noiseless in a transient run.

Until the training logic exists the lane's codes are not trained. The CTLE code is the budget's
choice for the 14 dB channel (code 5, from the code table that the CTLE's AC bench wrote at tt). The
sampling phase, DFE tap and error level come from a pulse response of the transistor front end at
the same corner, taken by the lane bench before its PRBS run, and every offset trim sits at 0. The
tap came out negative at every corner (-8 to -28 LSB), as the strong codes over-equalise the first
post-cursor.

![Summer outputs at tt](doc/images/eye_tt.png)

The eye above shows both summer outputs at tt over the 304 compared bits of the same run, plotted by
the lane bench. The loss of the three channel models (14 dB, its 17 dB variant and the 30 dB channel
beyond the CTLE's reach) is plotted in doc/images/channel_loss.png by `make channels`.

Open items, including every part of the specification not built yet, stand in signoff/pending,
which CI prints.

## Tools

The sign-off command `signoff` is a tool that this project needs. Its last line is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending. Besides it the build uses ngspice 45, xschem, the SKY130 PDK under $PDK_ROOT and
Python 3.11 with venv (numpy, scipy, scikit-rf, matplotlib and pytest, installed by the Makefile
into build/venv).

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt over the 14 dB channel; prints errors, bits, eye, energy |
| `make check` | the tests as CI runs them |
| `make channels` | regenerates the channel netlists and Touchstone files in channel/ |
| `make signoff` | `signoff run signoff/makeflat.toml`, every bench at every corner |

CI runs `.ci/run`, which builds everything, runs `make check`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

## Repository

| folder | contents |
|---|---|
| cells/ | one xschem schematic per analog leaf |
| lane/ | rx_afe and rx_lane, hand-written SPICE above the leaves, and bench-only stand-ins |
| benches/ | block benches (ngspice decks) |
| channel/ | channel netlists and Touchstone files, generated by makeflat.channel |
| python/makeflat/ | channel generator, budget fit, CTLE fit, lane bench, PRBS and eye measurement |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds inputs written here |
| doc/ | design review, design notes, plots |
