Crossed corners
===============

The four sign-off corners pair slow transistors with high resistors and capacitors and fast
transistors with low ones. The specification's ranges also allow the other pairings, the skewed
processes and either supply at either temperature. Each block's shortest bench is therefore run
once at seven crossings of process, supply, temperature and passives. The run is a design check
outside CI, so its figures gate nothing.

Crossings
---------

A sky130 corner in signoff sets resistors and capacitors both low or both high, so one column covers
both.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - R and C
     - what it stresses
   * - ss_low_rc_cold
     - ss
     - 1.71
     - -40
     - low
     - slow devices with the lowest load resistors, so the smallest summer gain and tap step
   * - ss_low_rc_hot
     - ss
     - 1.71
     - 105
     - low
     - the slowest slicer with low summer loads
   * - ff_high_rc_hot
     - ff
     - 1.71
     - 105
     - high
     - the highest termination and divider resistance, and the longest centre-tap settling
   * - ff_cold_low_vdd
     - ff
     - 1.71
     - -40
     - low
     - fast devices at the low supply
   * - ss_cold_high_vdd
     - ss
     - 1.89
     - -40
     - high
     - the highest thresholds with high passives at the high supply
   * - sf_typical
     - sf
     - 1.80
     - 27
     - typical
     - slow PMOS against fast NMOS in the latches and the TSPC demultiplexers
   * - fs_typical
     - fs
     - 1.80
     - 27
     - typical
     - fast PMOS against slow NMOS

Running the crossings
---------------------

The crossings are the corners of their own configuration, benches/crossed/crossed.toml, of kind
models. It lists the same leaf cells, the CTLE's layout key and the same block benches as the
sign-off configuration (rx_input, ctle_ac, ctle_block, slicer_trim, dfe_loop and demux), so signoff
builds each crossing's model header just as it does for a sign-off corner. Its rows hold the
specification's limits and the project's own CTLE rows, given in the datasheet's tables, at every
crossing. Note that the specification holds the two CTLE boost rows at the slow corner only, so a
miss of either at a crossing would be a design finding and not a failed row. The slicer_trim bench
runs once without mismatch, so its trimmed offset shows the systematic offset that the trim search
leaves and not the spread over seeds.

``make crossed`` runs the benches at every crossing, three at a time, and then writes
build/crossed/crossed.md with python/makeflat/crossed.py. The table step fails when a figure is
missing at any crossing or lies outside its limit, and the target then exits non-zero. On commit
c9ca13b the whole run cost about 50 CPU minutes, most of it in the demux bench. The demux and
slicer_trim benches have since been shortened.

Results
-------

The figures below come from one run of ``make crossed`` on commit c9ca13b, with the CTLE simulated
from its extracted layout (capacitance only, the layout key of the configuration) and every other
block from its schematic. A run on the earlier CTLE, before its codes were spaced again and before
it was drawn, had met every limit too.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_low_rc_cold
     - ss_low_rc_hot
     - ff_high_rc_hot
     - ff_cold_low_vdd
     - ss_cold_high_vdd
     - sf_typical
     - fs_typical
   * - return loss (dB)
     - at least 12
     - 17.9
     - 18.6
     - 18.3
     - 17.9
     - 19.6
     - 20.7
     - 19.9
   * - centre-tap settling (us)
     - at most 300
     - 177
     - 191
     - 247
     - 182
     - 237
     - 211
     - 211
   * - centre tap (V)
     - printed
     - 1.242
     - 1.245
     - 1.243
     - 1.243
     - 1.371
     - 1.307
     - 1.307
   * - termination, differential (ohm)
     - printed
     - 83.8
     - 88.3
     - 117.1
     - 84.1
     - 110.6
     - 99.7
     - 99.7
   * - CTLE boost, code 0 (dB)
     - at most 2
     - -0.76
     - 0.22
     - 0.69
     - -0.04
     - 0.50
     - 0.06
     - 0.69
   * - CTLE boost, code 7 (dB)
     - at least 6
     - 7.30
     - 8.22
     - 11.45
     - 8.18
     - 11.54
     - 9.91
     - 10.20
   * - CTLE DC gain, code 0 (dB)
     - printed
     - -6.03
     - -6.28
     - -6.11
     - -6.32
     - -5.61
     - -6.03
     - -5.99
   * - CTLE DC gain, code 7 (dB)
     - printed
     - -7.25
     - -7.43
     - -7.26
     - -7.50
     - -6.88
     - -7.24
     - -7.18
   * - smallest step of boost, codes 1 to 7 (dB)
     - at least 0.5
     - 0.71
     - 0.67
     - 0.67
     - 0.76
     - 0.76
     - 0.75
     - 0.73
   * - largest step of boost, codes 1 to 7 (dB)
     - at most 1.5
     - 0.97
     - 0.95
     - 1.24
     - 1.02
     - 1.29
     - 1.19
     - 1.13
   * - CTLE DC gain spread over the codes (dB)
     - at most 1.5
     - 1.22
     - 1.16
     - 1.15
     - 1.19
     - 1.26
     - 1.21
     - 1.20
   * - slicer offset before trim (mV)
     - printed
     - 1.85
     - 3.03
     - 1.66
     - 2.25
     - 1.85
     - 2.05
     - 2.25
   * - slicer offset after trim (mV)
     - at most 12
     - 1.99
     - 1.05
     - 1.76
     - 0.12
     - 1.76
     - 1.99
     - 2.23
   * - slicer clock to latched output (ps)
     - printed
     - 236.1
     - 249.7
     - 185.3
     - 170.1
     - 190.6
     - 185.2
     - 194.6
   * - tap settling to 98% (ps)
     - printed
     - 170.9
     - 173.9
     - 151.5
     - 127.3
     - 158.3
     - 141.6
     - 146.2
   * - DFE loop slack (ps)
     - at least 0
     - 133.0
     - 116.4
     - 203.2
     - 242.6
     - 191.1
     - 213.1
     - 199.1
   * - demultiplexer bits out of place
     - 0
     - 0 of 224
     - 0 of 224
     - 0 of 224
     - 0 of 224
     - 0 of 224
     - 0 of 224
     - 0 of 224
   * - demultiplexer sampling margin (ps)
     - printed
     - 140
     - 155
     - 275
     - 260
     - 245
     - 240
     - 265

No figure failed its limit at any crossing.

Figures close to a budget
-------------------------

The slicer's clock to latched output is 249.7 ps at ss_low_rc_hot, the same as at ss_hot, against
the 250 ps that the DFE loop budget gives the slicer. It is set by the slow devices at 105 C and not
by the passives. The loop slack still holds 116 ps there because the tap step, which scales with the
summer's load resistors, settles in 174 ps.

The centre tap is slowest to settle at ff_high_rc_hot (247 us), later than at the sign-off corner
ss_cold. The high divider and termination resistance sets the time constant, and hot fast devices
do not shorten it. It is 53 us inside the 300 us wait.

The untrimmed termination reaches 117 ohm differential at ff_high_rc_hot and 84 ohm at
ss_low_rc_cold, and the return loss stays at least 17.9 dB at both.

The smallest step of boost between CTLE codes is 0.67 dB at ff_high_rc_hot and ss_low_rc_hot,
against the 0.5 dB of the project's row, and the DC gain spread over the codes reaches 1.26 dB at
ss_cold_high_vdd. The boost of code 0 is negative at ss_low_rc_cold (-0.76 dB), so that code rolls
off a little at 800 MHz there. Its cause was not examined.
