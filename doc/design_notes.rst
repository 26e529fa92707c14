Design notes
============

Each entry records a failure met while designing, its cause and the fix that was taken.
The figures in an entry come from the bench it names, run with signoff sim on the schematic at the
time of the failure and its fix. CI does not repeat the failing runs, and the figures of the
present design are those of the datasheet's electrical table.

Centre-tap settling
-------------------
With a divider of about 470 ohm Thevenin (0.68 mA) the termination centre tap took 604 us to come
within 5 mV of its final value at ss_cold, against the 300 us wait ahead of the offset search. The
common-mode time constant is the two 100 nF coupling capacitors in parallel times the 50 ohm source
plus the Thevenin resistance. The divider was lowered to 150 ohm Thevenin, which settles in 229 us
at ss_cold and 243 us at ss_hot and costs 2.4 mA at tt in place of the planned 0.75 mA
(rx_input bench, schematic).

False current in the pd2nw diode model
--------------------------------------
The kit's diode_pd2nw_05v5 carries a series resistance of 600e-12 ohm. In ngspice this gives a
false DC current of 15 to 30 uA in steps of exactly 2^-16 A while the diode reports picoamperes, and
the same diode with the series resistance set to 0 or 1 ohm gives picoamperes. It shifts the pad by
about 1 mV and the centre tap by about 7 mV. The rx_input bench takes its settling reference from the
end of the transient rather than from the operating point, so the error does not enter
vcm_settle_us.

Bus pins in xschem
------------------
A bus pin such as code[2:0] on an iopin netlisted as one comma-joined token in the .subckt line, which
breaks the port list. Bus ports are drawn as one pin per bit, so the .subckt line lists code[2]
code[1] code[0].

Lumped ladder loss
------------------
A plain lumped ladder loses more than the line it samples, by a factor of about 1 + (wT)^2/8 for a
section delay T. With 47 ps sections it lost 5.6 dB too much at 3.2 GHz, and matching within 0.5 dB
would have needed about 570 sections. The branch values are now fitted with the section length in
place, so 55 ps sections (188 for the 14 dB channel) stay within 0.5 dB of the distributed line.

Ladder simulation cost
----------------------
Loss branches in every section made the 14 dB ladder cost 1.44 ms per ngspice time point. The loss of
two sections is now lumped in every other series arm and shunt node, which brings it to 0.62 ms with
the error still within 0.5 dB.

Stop band from cycled branches
------------------------------
Cycling four different branch sets along the ladder made a stop band near 3 GHz from the 220 ps
repeat. The branches are now uniform, with the loss only in every other section.

Touchstone range
----------------
Touchstone files first ran to 10 GHz, and the ABCD cascade overflowed past the ladder's cut-off near
5.8 GHz. The files stop at 5 GHz.

Sign of the budget fit
----------------------
The first budget fit matched the equaliser itself rather than its inverse, which gave a negative
boost with fp2 below fz. The loss is now fitted as A0 + 20 log|(1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2))|.

Overshoot of the tap step
-------------------------
The tap pair was first driven straight from the slicer's SR latch. q and qb cross near mid-rail, so
both tap devices were nearly off at the crossing, the tail, sign switches and DAC nodes (about
150 fF) fell by about 0.5 V, and the device that turned on had to recharge them. The step overshot by
50%, settled to 98% in 392 ps and left -59 ps of loop slack at tt. Each dfb line now has a
two-inverter driver inside the summer whose first stage pulls up more weakly than it pulls down, so
the tap gates cross high. The sign and bit switches were narrowed and the mirrors run at twice the
current density. Drivers with equal rise and fall still settled in 265 ps at ss_cold (-45 ps of
slack), so the skew stays.

Summer linear range at ff_cold
------------------------------
A dummy pair first fed the idle DAC current into the summer loads to hold the output common mode.
That left the input pair 0.48 V of differential swing at ff_cold and put the 1 dB compression point
at 0.37 V. Idle DAC bits now dump to VDD, the loads are about 440 ohm and the degeneration about
410 ohm, which moves the 1 dB point to 0.50 V at ff_cold. The output common mode now falls by about
0.11 V from tap 0 to full scale, so the slicers accept an input common mode from 1.25 V to 1.49 V.

Slicer hysteresis from the NAND latch
-------------------------------------
The NAND SR latch loaded the StrongARM outputs with a capacitance that depended on the stored state,
which gave more than 15 mV of hysteresis, so the slicer repeated its last decision. The latch outputs
now drive equal inverter buffers and push-pull output drivers, and a weak keeper holds q and qb
between decisions. This replaces the NAND SR latch of the plan with a latch of equal load in both
states.

Replica amplifier headroom
--------------------------
The slicer DAC's replica amplifier first compared at 0.8 VDD and had no headroom, so the loop
saturated. It now compares at VDD/2 across ten loads in series.

Offset at level code 0
----------------------
Level switches of one width carried 1 to 127 unit currents, so the current sinks saw different drain
voltages and the slicer had 28 mV of offset at code 0. The switches are now scaled with bit weight,
and the balancing bank sits behind an always-on switch.

Weak precharge after widening the latch
---------------------------------------
After the latch was widened the losing side stayed about 50 mV short of the rail at ss_hot, and the
slicer repeated decisions. The precharge devices were widened to 2 um.

Offset of the cross-coupled pair
--------------------------------
The slicer's offset was dominated by its NMOS cross pair, whose offset the short integration divides
very little. A 6 um LVT cross pair and 4/0.25 um input pairs took the slicer's own rms offset from
14.9 mV to 8.9 mV.

Comparisons in ngspice scripts
------------------------------
In a .control script, ">" inside let acts as output redirection and silently broke the trim search.
The search uses gt.

Wrapped subcircuit lines
------------------------
xschem wraps a .subckt line longer than 130 characters onto a commented continuation line, so the
slicer lost its last five ports. The Makefile now restores the continuation with the .subckt line.

Short port list of demux4
-------------------------
The dout[3:0] pin of demux4 first netlisted as one comma-joined port, and ngspice accepted the short
.subckt without an error. The bench's supply landed on a data net, so demux4 drew no current and its
outputs were garbage. The pin is now one pin per bit, and a test checks the port order of the
netlists.

Divider retime race
-------------------
The divider's retime flops were first clocked from clk800 through two inverters. They sampled clk400
while the toggle flop on the undelayed clock was still changing it, and clk400 stuck high. The retime
flops now take clk800 directly, and the phase delay sits in the output buffers.

Phase of clk400
---------------
With clk400 720 ps behind clk_even at tt, the even demux4 sampled its retimed data right on its
transition, about 100 ps after the falling clk_even edge, and 7 of 224 bits came out of order. The
divider's output chain now places clk400 about a quarter period from both halves' data transitions
(340 ps to 576 ps behind clk_even over the corners), which leaves at least 195 ps of sampling margin.

Model abort in a two-finger switch at ff_cold
---------------------------------------------
An nfet_01v8 switch of L = 0.15 um, W = 6 um and nf = 2 in the CTLE bank falls in a bin of the kit's
short-channel model (total width 5 um to 7 um) that stops ngspice at ff and -40 C with "u0 at current
temperature is not positive". Widths of 5.5, 6 and 7 um failed with two or more fingers, while
W = 5 um with nf = 2 and W = 8 um with nf = 2 ran. Every bank switch is now outside that range.

Bank that could not follow the channel family
---------------------------------------------
The first CTLE had a degeneration ratio near 6 at A0 of about -6 dB, so a zero placed for a member of
the channel family gave too much boost, and its zeros sat from 720 MHz down to 250 MHz. The input pair
was narrowed from 40 um to 28 um, which sets fp1/fz near 4.3 at A0 of -6.6 dB, and the bank
capacitors were enlarged to place the zeros. At tt every code from 1 to 7 now lies within 4.1% of its
member's zero and within 0.64 dB of its boost at 800 MHz (ctle_ac, schematic).

Stand-alone decks and ngspice's compatibility mode
--------------------------------------------------
Without set ngbehavior=hsa, the same CTLE netlist simulated with about 20% more tail current and
different junction loading. A candidate sized that way came out at 2.44 mA under signoff. Stand-alone
design decks take the .spiceinit that signoff writes.

Pulse run that measured a step
------------------------------
The lane bench's first pulse run left the transmitter at the pulse level, so the pulse response read
as a constant 243 mV. The transmitter now returns to the midpoint after one UI.

Channel delay and fixed windows
-------------------------------
The 14 dB ladder delays the signal by about 10 ns, which put the pulse response and the first
received bits outside fixed windows. The compare window now opens three words after the arrival
measured at the pulse peak, and the run length follows from the same figure.

Time step of the lane
---------------------
With a 10 ps maximum step the lane at tt took 4.75 CPU seconds a bit (2024 s). A 20 ps maximum step
brings it to 1.5 to 2.0 CPU seconds a bit.

Net names that differed only in case
------------------------------------
In the whole lane at ss_hot, demux4 gave 22 errors in 304 bits on even dout[1], dout[2], dout[3] and
odd dout[2], although both slicer halves decided every bit correctly. The polarity inverters in
demux4 were labelled q_b and p2_b, while two flops used Q_b and P2_b for the node between their
stacked NMOS devices. xschem keeps such names apart but ngspice folds case, so each inverter output
was joined to a flop's inner node and fought its evaluation. Whether a bit flipped depended on clock
timing. The lane's clock wire loads move clk400 about 40 ps later at ss_hot (611 ps after clk_even
against 568 ps), and only then did bits flip, so the demux bench without those loads passed at every
corner. The inverter outputs are now q_inv and p2_inv, the demux bench carries the lane's clock and
data loads (it gives 35 order errors at ss_hot with the old netlist), and a test fails any cell whose
netlist holds two net names that differ only in case.

Level DAC short of the main cursor
----------------------------------
The error slicers' level DAC reached 547 mV at ss_hot and 597 mV at ss_cold, against a main cursor
at the summer output of 463 mV and 526 mV at CTLE code 5 (lane pulse run), a headroom of 1.18 and
1.14 where training needs 1.3. The DAC steps follow VDD, so full scale is lowest at 1.71 V, while
the front end's gain is highest at the slow corners. The level units were widened from 1.0 um to
1.2 um and the common-mode units removed, so full scale is now 704 mV at ss_hot and 777 mV at
ss_cold and the headroom at least 1.48 at every corner (slicer_dac design bench and lane pulse run).

Trim range lost with wider level units
--------------------------------------
Keeping the common-mode units beside the wider level units, or widening them to 1.25 um or 1.35 um,
pulled the slicer's reference level down by 24 to 28 mV and cut the trim range to +/-63.8 mV and
+/-61 mV at ss_hot, too close to the +/-60 mV needed. Units of 1.2 um with the common-mode units
removed keep the reference within 8 mV of before and the trim range at +/-65.3 mV (slicer_dac).

A second supply parameter in two benches
----------------------------------------
benches/dfe_loop.sp and benches/slicer_trim.sp carried .param vdd=1.8 after the corner header's own
.param vdd, which looked as if both benches ran at 1.8 V at every corner. A rerun without the line
gave the same figures at the crossed corners (dfe_loop and slicer_trim, every crossing) and at the
sign-off corners within 0.7 ps of loop slack, so the header's value was the one in force. The line
was removed so that no deck states a supply of its own.

ngspice vector in a design bench
--------------------------------
In the slicer_dac design bench, vector(n) gives 0 to n-1 rather than zeros, so the trim cases ran
at level codes 1 and 2 and showed a lopsided trim range of +72.7 and -55.9 mV. The vector is now
cleared before use.

Operating points at ff_cold
---------------------------
A fully-on nfet_01v8 of L = 0.15 um that sinks 1.9 uA settles at a Vds of -0.4 mV and Newton does
not converge at ff_cold (5555 iterations), while the same device at L = 0.5 um, or at tt, converges
in 7 to 10. Every DC point of the summer falls back to gmin stepping there, and the first DC deck of
the characterisation took 72 s at ff_cold. The characterisation now takes 21 transfer points and
the tap codes, 89 operating points in all.

Transient sweeps in the characterisation
----------------------------------------
A slow ramp and a code count by transient in place of DC points showed 23 mV of hysteresis between
the up and down sweeps at ss_cold, and missed the DC tap value by up to 6.5 mV, because the summer
DAC's common node floats at magnitude 0 and slews for nanoseconds on one LSB of current. The
characterisation uses DC operating points for transfers and the tap table.

Slicer thresholds and their surroundings
----------------------------------------
The partner slicer's kickback widened the measured trim range by 9% (+/-65.5 to +/-71.6 mV at tt),
and an 800 ohm source in place of the summer gave +/-88 mV. The characterisation measures the
slicer behind a real summer with its partner slicer beside it.

Code bits from behavioural sources
----------------------------------
Code bits driven by B sources made every slicer operating point take about 245 Newton iterations in
place of about 90. The characterisation drives them from plain sources set in the control loop.

DC bin of the channel pulse
---------------------------
Taking the magnitude of H at 12.5 MHz as the zero-frequency bin of the channel's inverse FFT left a
negative floor of up to 0.54% of the peak on the 30 dB channel, because the coupling capacitors' 10
us time constant spreads their share far beyond the window. The characterisation takes the gain at 1
MHz for that bin.

Limiters in the sampled model
-----------------------------
Applying only the summer's limiter to the sampled sum left the model's sampled and waveform modes
55.6 mV apart on PRBS7 at code 5 (15% of h0). The sampled mode now applies the CTLE, gain stage and
summer limiters in turn to the sampled sum, which brings the two modes within 5.0 mV worst and
2.6 mV rms (model testbench tb_lane_modes).

CTLE discretisation
-------------------
Prewarping each pole and zero of the CTLE biquad at its own frequency left 0.165 dB of error at
1.6 GHz. The bilinear transform prewarped at 800 MHz is within 0.019 dB and 0.4 degrees over all
eight codes at 100 MHz, 800 MHz and 1.6 GHz (model testbench tb_ctle).

Timing of the training logic
----------------------------
A first synthesis of the logic onto sky130_fd_sc_hd at the slow corner, timed at 10 ns with a 5%
derate and no wires, gave about -13 ns of slack. The error-window adder was chained, and the dither
comparisons and the sequencer's decisions drove the code loads in the same cycle. These were
pipelined, which brings the estimate to -0.46 ns before sizing and buffering. This estimate is not a
flow result.

Stale done flag of the offset search
------------------------------------
The offset search's done flag from the first pass made the second pass end after one cycle and
left trim_d_even at 0 (logic testbench sequencer_tb). The flag is now ignored until the new pass
starts.

LMS that never ended
--------------------
On the 17 dB model channel at tt, CTLE kept code 7 and LMS started at tap -2 and level 52. With
PRBS7 exactly 32 of the 64 ones of a period lie above that level and the tap votes cancel over the
period, so neither vote counter reached 16, no code stepped, and the dither test, which counted
only steps, could never pass. LMS timed out (logic bench, case auto_17db). With PRBS15 the tap
stepped but wandered over four codes, which a span of two codes never allows. A vote counter now
also makes a hold update when 64 votes pass without a step, and the dither test passes when, over 64
consecutive updates of either kind, each code stays within two steps of the code at the start of
the window. The 14 dB channel then trains in 461 us in place of 730 us.

Jitter in the statistical eye
-----------------------------
Summing the bathtub over the phase grid to apply the jitter overstated the error rate near the eye
edges and cost up to 0.007 UI of margin against an independent integration. The jitter is now
applied on interpolated sub-phases in Q^-1(BER), within 2e-4 UI of the reference (stateye tests).

Lane simulation time
--------------------
The lane cost 5.0 CPU seconds a simulated bit at tt and 5.7 at ss_hot on a loaded machine (3.4 at
ss_hot in the previous CI run), and training at every corner was to be added in front of it. KLU
alone cost 40% more Newton iterations than the default sparse solver, and a 40 ps maximum step put
the summer samples 7 mV rms off. KLU with device bypass, abstol = 1 uA and vntol = 10 uV, with the
20 ps maximum step kept, took the lane to 1.48 CPU seconds a bit at tt and 1.34 at ss_hot, run side
by side with the previous settings on one snapshot of the netlists and the same codes, with every
decision the same and the eye within 1%.

In the first CI run with those settings the lane failed at ss_cold (61 errors) and its eye closed to
6 mV at ff_cold. Device bypass had found a false operating point at the cold corners, with 624 mA
and 864 mA from the supply in place of about 15 mA, and the front end recovered only slowly during
the run. Without bypass (KLU, abstol = 1 uA, vntol = 10 uV) the operating point is right at ff_cold
(15.4 mA) and the first 95 ns of the ff_cold lane took 322 CPU seconds against 702 with the default
settings, side by side on the same deck. Note that the default settings are themselves 7.0 mV rms
from a run with a 5 ps maximum step and reltol = 1e-4 at tt.

CTLE code spacing
-----------------
The first bank moved only the zero, with fp1/fz held near 4.2 by the fixed Rs, so the top codes sat
where the boost saturates. At ss_hot codes 5, 6 and 7 gave 10.06, 10.31 and 10.63 dB (ctle_ac), and
the smallest step between codes 1 to 7 was 0.24 dB (ctle_block, schematic). A binary bank adds a
fixed capacitance a step, so it can't space the top codes evenly on its own. Three changes were
made. The input pair was widened from 28 to 56 um at the same tail current, which raises gm and so
the ratio of every code with the DC gain nearly unchanged. This undoes the narrowing recorded under
"Bank that could not follow the channel family", because the low codes are now held down by the
closed trim paths instead. The match of each code to a member of the channel family was not measured
again after this change. Rs went from 1.97 to 2.6 um. Two parallel paths across Rs (two res_high_po
halves and a switch each) are closed at low codes and open at code[1] and at code[2], so the ratio
rises with the code while the DC gain falls by at most 1.2 dB. The capacitor sides were then fitted
for equal steps at ss_hot. On the schematic at ss_hot the boost now runs 0.54, 5.32, 6.42, 7.71,
8.76, 9.75, 10.68 and 11.39 dB over codes 0 to 7, with steps of 0.71 to 1.29 dB and a DC gain spread
of 1.17 dB (ctle_block).

Trim resistors in series with Rs
--------------------------------
The first trim was a resistor in series with Rs, shorted by a switch below code 4. The heads of a
1.41 um res_high_po add about 220 ohm each, so even the shortest trim changed Rs by a third, and the
DC gain moved by 1.64 dB between codes 3 and 4 at ff_cold, over the 1.5 dB that the codes may span.
The trims are now parallel paths of 0.35 um res_high_po across Rs, where their heads only add to a
resistance that is already eight to thirteen times Rs.

Gate capacitance of the bank pull-downs
---------------------------------------
A long nfet that is always on (0.42 by 4 um, gate on VDD) gave each bank node a DC path, but its
gate capacitance of about 14 fF tied every open unit's bank node to AC ground, which works as a
small degeneration capacitor. The boost of code 0 rose from 0.50 to 0.76 dB at ss_hot. The
pull-downs are now 0.42 by 0.5 um and gated by the unit's own code bit (the base unit has one for
each bit), so a selected unit is held at VSS and an open unit sees only a junction. Code 0 is back at
0.51 dB.

First CTLE floorplan
--------------------
The first layout placed the bank's capacitors under the tail array, so each source line ran down the
side of the block in metal 3 and over the tails. Extracted, source_p carried 109 fF to AC grounds (90
fF of it to VSS) and 14 fF to source_n. At code 0 every such capacitance works as degeneration
capacitance, and so does each bank node's capacitance to ground through its open unit. The zero of
code 0 fell from 1.86 GHz to 0.88 GHz and its boost rose from 0.54 to 1.79 dB at ss_hot (ctle_ac,
signoff sim with the layout key), close to the specification's 2 dB. The calibration isolation fell
from 66.6 to 29.8 dB, because the input and gate wires ran side by side while the small shunt
switches hold the gates at vcm. The floorplan was redrawn with the tails right under the pair, the
capacitor columns below them with nothing under the plates, short bank nodes, and input and gate
wires leaving the calibration switches in opposite directions. The off series switches still couple
each input to its gate by about 0.4 fF, which is cancelled by a 4 um stub of the other input beside
each gate wire. Source_p now has 30.5 fF to AC grounds and 4.3 fF to source_n, the boost of code 0
is 0.68 dB at ss_hot and the isolation 73.8 dB. Without the stubs the isolation was about 47 dB, and
since the stubs couple through wire sides where the switches couple through their contact strips,
silicon will match them only roughly.

Simulation cost of the extracted CTLE
-------------------------------------
Magic extracts every finger as a device, so the extracted CTLE holds about 380 transistor instances
against 54 multi-finger devices in the schematic. ctle_ac, with ten CTLE instances, then took 3 min
45 s and 3.1 GB at tt in place of a few seconds, and slicer_trim took 132 s a sample against about
20 s. Eight such runs side by side would not fit in memory. ctle_ac, ctle_block and the
characterisation's frontend_ac deck now load one CTLE and step its code from the control section
(ctle_ac 20 s at tt, with the same figures), and slicer_trim runs with KLU (66 s a sample, with the
same trim code and offsets at tt).

Rows on the extracted CTLE
--------------------------
Against the schematic of the same design, the extracted CTLE moves the rows that name it as below.
The schematic figures come from signoff sim runs of ctle_block, ctle_ac and the lane bench before the
layout key was set, the extracted ones from the CI run on c9ca13b that the datasheet cites.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - schematic
     - extracted
   * - boost of code 0 (ctle_ac)
     - ss_hot
     - 0.54 dB
     - 0.68 dB
   * - boost of code 7 (ctle_block)
     - ss_hot
     - 11.39 dB
     - 11.12 dB
   * - smallest step of boost (ctle_block)
     - ss_hot
     - 0.71 dB
     - 0.64 dB
   * - DC gain spread (ctle_block)
     - ss_hot
     - 1.17 dB
     - 1.18 dB
   * - calibration isolation (ctle_ac)
     - ss_hot
     - 66.6 dB
     - 73.8 dB
   * - transistor eye (lane)
     - tt
     - 524 mV
     - 545 mV
   * - model eye against transistor eye (lane)
     - tt
     - 5.5%
     - 1.9%

Code 0 gains boost because the wiring of the source lines and of the bank nodes adds capacitance to
AC grounds, which acts as degeneration capacitance (about 31 fF a source line and 4 to 11 fF a bank
node). The top code loses boost, and the last step narrows, mainly because the pair's drain, source,
drain units give the outputs about twice the schematic's drain area. The calibration isolation rises
above the schematic's because of the cancelling input stubs (see "First CTLE floorplan"). At tt the
lane trained the same codes on both netlists (code 7, tap -9, level 53 and 54) with no errors in
304 bits; the cause of the 4% larger eye on the extracted netlist was not isolated. The other corners
of the lane were run only on the extracted CTLE.

Port budgets of the logic flow
------------------------------
The first flow run gave the bus inputs and every output half the clk100 period outside the logic.
The APB read is combinational from paddr to prdata, so that budget left it no time, and the run
ended with a setup slack of -3.47 ns at the slow corner, with repair_timing spending minutes on the
path. Each side now gets a quarter of the period, which leaves half of it for the read. The read
is still the slow corner's worst path (0.187 ns of slack in the flow bench), ahead of the PRBS
checker's error counter at about 0.4 ns. Registering prdata during the APB setup phase would remove
the path, and was not done. Because the bus inputs have a minimum delay of 0, hold repair puts delay
cells on them; a minimum delay measured on the chip's side would remove those.

Run time of the logic flow
--------------------------
At a placement density of 0.6 the flow took 21 minutes on three cores, most of it in detailed
routing, which started from 2742 violations and then ran pin access and routing a second time
after one net still broke the antenna rule. A density of 0.45 brought the run to 14.9 minutes, and
antenna diodes placed after global routing against a ratio 15% below the rule (flow/antennas.tcl)
removed the second routing pass, for 13.0 minutes. Pin access alone still takes about two minutes
each time it runs, once in global and once in detailed routing. In CI the flow bench starts only
after the lanes, the slicer samples and the models have been dispatched, and with three threads it
ended ten minutes after the lanes (41 minutes for the whole of CI on bad89cc). With eight threads
it took 10.4 minutes alone and printed the same figures, so it now runs with eight. The CI run on
51e9eb4 then took 38 minutes, against the 30 minutes that CI aims at, with the flow bench ending
eight minutes after the lanes. Neither a
lower placement density (0.35 at 30% utilisation) nor synthesis with ABC shortened pin access,
which took 8 CPU minutes in global routing in both trials.

The CI run on c71c213 spent 68.9 CPU minutes in the flow's steps on eight threads. Pin access ran
twice with the same result, for 9.3 CPU minutes in global routing and 8.5 in detailed routing,
global placement took 5.3, and detailed routing needed 27 iterations. From the fifth iteration on
one marker was left, a met3 spacing between the route to the output trim_e_odd[0] and a VDD via
stack, and the 23 passes over it cost 22.5 CPU minutes. The core was 352.82 um wide, exactly 13
pitches of the met4 straps, so the last strap lay on the core's right edge 1 um inside the die. Its
met3 pads at each rail came within 0.03 um of the pin on the track next to a rail. A core margin of
5 um now keeps every strap clear of the pins, whatever the core's size.

Given the access points that global routing had stored, the detailed router started from the same
2240 violations on the global route of that CI run, so it now takes them instead of running pin
access again. A diode added after detailed routing then has no access point, which stopped two
trials with DRT-0218, so the flow's own antenna repairs are replaced by two scripts. After global
routing they add diodes only, since a jumper is a layer change in the global route that the
detailed router need not keep, and after detailed routing they run pin access again before the
next pass.

Global routing now leaves 60% of met1 to the detailed router. On the placement of the CI run the
first iteration then started from 1349 violations instead of 2240, and the first two iterations
took 7.0 CPU minutes instead of 9.6 on three threads. A full pass costs about 3.5 CPU minutes
whatever the count of violations. Leaving 90% of met1 gave 1052 violations instead of 1228 on the
placement of a later run, in the same 3.6 CPU minutes.

On eight threads global placement burned three times the CPU time of a three-thread run in the
same wall time, because idle OpenMP threads spin. With OMP_WAIT_POLICY set to PASSIVE, on three
threads and one netlist, global placement took 1.0 CPU minutes instead of 2.2 and pin access 4.2
instead of 7.4, though the run with PASSIVE also had one site of padding on each side of a cell
in detailed placement. ABC's area script gave 6099 cells against 5045 with its speed script and
was dropped. SYNTH_ARGS = -noabc does not stop the flow's own ABC mapping, which ran with the
speed script in every run, so the earlier trial with ABC did not differ from the others.

The CPU minutes of each step, summed from the step logs, were these. The second column is the
flow bench run alone with signoff sim on the RTL of the working tree, which met every row.

================  ============================  ===============================
Step              CI on c71c213, eight threads  Current settings, three threads
================  ============================  ===============================
synthesis         0.5                           0.6
floorplan         0.3                           0.4
placement         7.2                           1.7
clock tree        0.5                           0.6
global routing    12.6                          6.1
detailed routing  47.0                          10.3
fill and finish   0.8                           0.8
total             68.9                          20.3
================  ============================  ===============================

With these settings on three threads and OR_SEED 17, detailed routing converged in 5 to 7
iterations on three netlists, and every printed figure met its row. The first two runs took a
snapshot of the RTL and a copy of it with one more 16-bit register and output port, and the third
is the signoff sim run on the RTL as it stood later.

===================  ======  =====  =====  =====  =====  ==========  ==========  ===========  =====
Run                  Cells   Setup  Hold   Setup  Hold   Violations  Iterations  CPU minutes  Wall
                             slow   slow   fast   fast                                        (min)
===================  ======  =====  =====  =====  =====  ==========  ==========  ===========  =====
CI on c71c213        5489    0.351  0.245  2.103  0.115  0           27          68.9         18
RTL snapshot         5542    0.157  0.271  1.973  0.115  0           7 + 4       30.0         15.0
extra register       5602    0.278  0.394  2.057  0.128  0           5 + 4       31.7         16.1
signoff sim          5580    0.237  0.336  2.064  0.155  0           7           20.3         10.9
===================  ======  =====  =====  =====  =====  ==========  ==========  ===========  =====

Slacks are in ns at the kit's slow and fast corners with the 5% derate, and the bench itself
reported 21.5 CPU minutes for the signoff sim run. The first two runs, like the three trials before
them, still met one net that broke the antenna rule only after detailed routing, and the second pin
access and routing pass cost 6.9 and 8.3 CPU minutes of their totals. In the first run it was the
net from the trained register to its output buffer, which global routing had put at 18% of the
met3 side-area limit, so no margin on the global route would have caught it. With jemalloc
preloaded, the run on the RTL snapshot printed the same figures in 26.7 CPU minutes instead of
31.1, and pin access in global routing took 3.2 of them instead of 4.9. The bench now runs with
three threads, the count that every figure here was measured with.

Short ladders off the line near 3.2 GHz
---------------------------------------
The ladder's segments round to even section counts, and at the count nearest 55 ps a section the
8 dB member followed the distributed line only within 0.535 dB, against 0.5 dB. The generator now
takes the nearest count (107, then 109, 105 and so on) at which the ladder follows the line within
0.5 dB, and 109 sections give 0.294 dB. The 14, 17 and 30 dB channels keep their counts and their
files.

Replay errors on a short channel
--------------------------------
On a 7 dB member at tt (code 7, tap -35, outside signoff with pulse-response codes) the transistor
lane received 304 bits without error, but the replay of its rx_data lines through the logic
counted 6 errors in 288 bits. The replay testbench releases rst_n 1 ns after the third rising edge
of clk100, rx_logic's reset synchroniser takes two more edges, and the demultiplexer loads its first
word on the edge after that, so three words that still hold the reset value 0000 were written,
while the replay skipped only two. The compare window opened early on the short channel, so the
third reset word (written at 51.11 ns, against a replay start of 46.20 ns) was compared against the
sent bits and gave all 6 errors. On the 14 dB channel the same word fell 85 ps before the replay
start, which is why it passed. A second weakness was that the replay started one byte period after
the window opened, on a clk100 edge, so a clk100 that lagged its word instant would compare a byte
from before the window. The replay testbench now writes words only from the first one that the
demultiplexer loads after rx_logic's own reset, and the lane starts the replay 1.5 byte periods
after the window opens. The same lines then replayed with 0 errors in 288 bits.

Baseline of a fitted channel
----------------------------
The lane bench took the differential voltage across the coupling capacitors as the pad baseline. A
fitted measured channel whose legs differ slightly at DC holds a constant 16 mV across them at the
operating point while the pad sits at 0.1 mV, and the bench refused such a run. The baseline is now
taken at the pad itself. The pad voltage is fitted once a UI to a constant plus its linear response
to the last 96 levels sent, and what is left, averaged over the PRBS7 period before each word
instant, is the baseline. A plain average would not serve, because the data's own mean over a PRBS7
period is about 4.4 mV and reached -90 mV over part of one on the 7 dB member.

Range of the gain stage and the summer
--------------------------------------
The gain stage's and the summer's limiters and ranges came from one DC sweep driven from the pad,
which cannot exceed what the transmitter delivers at DC, so the strong codes that the search visits
on short members drove the model past both ranges (up to 0.87 V into the gain stage and, linearly,
1.8 V into the summer on the 2 dB member at tt) and its range assertions stopped the training. Each
stage is now swept from its own source, through the measured output resistance of the stage before
(451 ohm for the CTLE and 627 ohm for the gain stage at tt) at its common mode, until its
incremental gain at each end is below 5% of a0. The tanh limiter fitted with the slope fixed at a0
then missed the saturated output by 155 to 197 mV while it fitted the region that the 14 dB
channel uses within 10 to 13 mV (characterisation at tt and ss_cold in the working tree before the
commit that took the sweeps).

Over-equalised codes in compression
-----------------------------------
On short members the summer and the gain stage compress, and compression shrinks the first
post-cursor that the DFE sees. With the first sweeps to saturation and tanh limiters, the 5 dB member
at ss_cold trained on code 1 with a tap of -15 (-50 mV) against a level of 81 (535 mV), eligible
under the one-eighth rule, while the model's linear pulse at that code has h1 over h0 of -0.164
(model bench with signoff sim at ss_cold, in the working tree before c71c213). The rule acts on the trained tap and level, so
the family's over-equalisation row reads the same trained values, and the datasheet lists the
linear ratio beside them.

Code choice on the shortest member
----------------------------------
With the eligibility rule the trained code rises with the loss at tt, ss_cold and ff_cold, but at
ss_hot the 2 dB member trained on code 3 while the 5 dB member trained on code 1 (model bench of
the CI run on c71c213, which repeated the figures of a signoff sim run of each corner before it). On the 2 dB member the summer and the
gain stage compress at every code above 0, so the inner eyes of codes 1 to 7 lie within four level
codes of each other (91, 91, 92, 90, 90, 89 and 88 at ss_hot) and the trained tap of code 3 (-19
against a level of 95) stays inside an eighth of the level, although the model's linear pulse at
that code has h1 over h0 of -0.475. A tolerance on the inner eye that sends near ties to the lower
code was worked through on the same eye tables and rejected, because at tt it moves the 8 dB member
to code 1 and leaves only three distinct codes over the family. The fix is the front end's gain
setting that the plan foresees where the summer's range cannot follow, so that short members stay
out of compression while the search ranks the codes. It is not built, and row family_code_falls
stands in signoff/pending at ss_hot.

Model eye against the transistor eye after the new limiters
-----------------------------------------------------------
With every limiter of the model in the shape ``L sign(x) tanh(|x/L|^p)^(1/p)``, fitted on the sweeps
into full saturation, the model's eye on the 14 dB channel came out above the transistor eye at
every corner, by 10.9% at tt, 6.4% at ss_hot, 3.2% at ss_cold and 16.0% at ff_cold (lane bench of
the CI run on c71c213), against 1.6% to 8.6% with the tanh limiters of the first release. The row
model_agreement (at most 20%) was still met. The exponents above 1 keep the chain more linear than
tanh up to the knee, so weaker compression in the model was taken for the cause at first, but most
of the difference came from the timing of the CTLE.

The model's CTLE was a biquad fitted to the magnitude of the CTLE's AC response, which is minimum
phase, while the transistor CTLE lags it by 11 to 15 ps on the flat code and by 25 to 33 ps on the
boosting codes (delays fitted by the characterisation at tt, ss_cold and ff_cold). The gain stage
and the summer lag their single poles by about 1 ps only. The model's pulse therefore peaked about
30 ps early, and the lane bench, which takes its sampling instant from that peak, sampled the
transistor lane before its own peak. At ff_cold the model's eye stood 17.1% above the transistor eye
(lane bench of the CI run on 6729e43). The transistor lane's summer output there followed the
model's chain, driven by the lane's own pad, within 6 mV rms of about 250 mV once delayed by 35 ps,
and the transistor eye was 390 mV at the clock edge and 434 mV 40 ps later. The characterisation now
fits a delay for each code, weighted by the energy density of the family's pulses, and rnm_ctle
applies it as a first-order all-pass (ctle_delay, described in the model document).

With the delay the model trains the same codes at tt and ff_cold, and code 7 with tap -11 and level
75 in place of code 6 at ss_cold. The model's eye on the 14 dB channel is then 6.38% above the
transistor eye at tt, 5.17% at ss_hot, 6.15% at ss_cold and 8.13% at ff_cold, against 9.16%, 5.58%,
4.91% (on code 6) and 17.06% in the CI run on 6729e43 (lane bench run with signoff sim in the
working tree before 3b09249, at the 20 ps trapezoidal step). On the 2 dB member at ss_cold the new
model trains the same code, trims and sampling delay as the undamped 20 ps lane run of that member,
so the transistor deck is unchanged, and the model's eye on the bits and instants of that run is
9.47% above the transistor eye, against 9.26% before. The lane_short bench itself was not run with
the new model. The model benches at all four corners met every row with the delay, and the
regenerated parameter sets differ from the earlier ones only by the ctle_delay record (make
model-params in the same working tree). Note that these lane runs used the 20 ps step, which had not
settled on the 14 dB channel at ff_cold (see "Integration setting of the lane").

On the converged 10 ps step the CI run on 9c8a78a gave 6.37% at tt, 2.74% at ss_hot, 4.58% at
ss_cold and 8.34% at ff_cold on the 14 dB channel, within the project's aim of 10% at every corner,
and 10.68% on the 2 dB member at ss_cold (lane_short), just over it. The step halving alone moved
that member's transistor eye from 680.3 to 672.9 mV. The three attempts recorded here are the delay
(applied), the limiters fitted over the pad's reach and the slope from the DC transfer (the last two
estimated and not applied, below), so 10.68% is the best figure on the short channel. It stands in
signoff/pending, and the row model_agreement_short (at most 20%) is met.

Limiter fits that were not applied
----------------------------------
After the CTLE's delay two differences remain at the sampling instant. The slicers' clock edge pulls
the summer outputs towards zero from about 20 ps before the clock crossing, where the lane bench
reads the eye, for about 100 ps, and the model has no such kickback (about 22 mV, 5% of the eye, at
ff_cold). The circuit also compresses 1.5% to 3.5% more than the model at the 14 dB channel's
levels. Driven block by block with the transistor lane's own signals at ff_cold, the model's CTLE
follows the circuit at a scale of 0.998 with 1.7 mV rms left, while the gain stage and the summer
come out at 0.989 and 0.987, because their limiters, fitted by minimax out to full saturation, read
3 to 5 mV high at these levels (probe run of the ff_cold lane deck in the working tree before
3b09249, with the CTLE and gain-stage outputs saved).

Fitting L and p of the gain stage and the summer inside the pad's reach instead of over the whole
sweep was estimated with the model's chain on the pads of the same lane runs. The chain's excess
over the transistor eye would fall from 3.37% to 1.87% at tt, from 4.28% to 3.93% at ss_cold and
from 8.68% to 7.57% at ff_cold (at tt L and p of the gain stage would become 791 mV and 1.35 against
723 mV and 1.63). It raises the saturated output of both stages by 50 to 70 mV, so the short
members, which train in compression, would train on a chain that saturates later than the circuit,
and it was not applied. Taking the slope at zero from the DC transfer instead of the AC a0 does
nothing for the gain stage and the summer, whose DC slopes equal their a0 within 0.1% at tt, ss_cold
and ff_cold. The CTLE's DC transfer expands (slope 0.485 at zero and 0.645 at 0.8 V at the pad at
ss_cold), so its DC slope at code 4 is 0.507 against an a0 of 0.484, and taking it would raise the
model's CTLE gain by 4.7% and widen the difference. It was not applied either (characterisation at
the same corners).

Setup of the eligibility test
-----------------------------
The first eligibility test multiplied the stored tap magnitude by TAP_RATIO and compared the
product with the stored level in one cycle, and the flow bench (signoff sim in the working tree
before c71c213) reported -0.345 ns of setup slack at the slow corner on that path. The product now
has its own register and the compare takes the next cycle, which the stored tap and level allow
because they hold through the run-down. The CI run on c71c213 gave 0.351 ns of setup slack at the
slow corner, with the APB read from paddr to prdata again the worst path.

Low-gain setting of the gain stage
----------------------------------
The first shunt had halves of W = 2 um and L = 0.6 um around a pfet_01v8 switch of W = 8 um, and it
lowered the DC gain by only 3.5 dB at tt and 2.9 dB at ss_cold (the gain stage's AC design bench,
run with ngspice at each corner). At an output common mode of 1.31 V to 1.58 V the switch's gate
drive is little more than its threshold, so 8 um gave about 600 ohm, and each narrow half added
about 160 ohm of poly heads to its body. The halves are now 6 um wide and 0.5 um long, and the
switch is 14 um in four fingers. The step is -6.4 dB at tt, -6.2 dB at ss_hot, -5.3 dB at ss_cold
and -6.4 dB at ff_cold.

The off switch and the halves load the outputs at high gain. The DC gain and the output common mode
do not move, but the -3 dB frequency falls by 11% to 13% (7.25 GHz to 6.40 GHz at tt, 6.07 GHz to
5.29 GHz at ss_hot). The switch's resistance and its junction load scale together, and a switch of
0.42 um with halves of 2 um cost 2.0% and gave a step of only 0.35 dB at tt. Every sizing tried
that reached -5 dB at ss_cold lost more than 10%. The high-gain bandwidth stays well above the
2.0 GHz of the block's budget.

Trained code falling at ss_hot with the gain setting
----------------------------------------------------
With the low-gain setting chosen from the level of code 0 (knee 84), the 2 dB member switched to
low gain at ss_hot and trained on code 0, but the 5 dB member, whose code-0 level of 76 stays under
the knee, then trained on code 3 at high gain while the 8 dB member trained on code 1. Its inner
eyes at codes 1 to 3 read 86, 85 and 87 level codes, so one step decided the code where the summer
compresses. A lower knee cannot help, because the 5 dB member must switch at ss_hot (76) and must
not at ss_cold (79), where the family's span of codes would otherwise drop to 3. The search now
treats eyes within one level step as a tie, which is the resolution of the run-down, and a tie
goes to the lower code. Training on the four committed parameter sets then gave the codes 1 1 2 4 7
7 at tt, 0 1 1 4 7 7 at ss_hot (the 2 dB member at low gain), 1 1 3 5 6 7 at ss_cold (the 2 dB
member at low gain) and 1 1 3 5 7 7 at ff_cold, from 2 dB to 17 dB.

Tie of the logic bench's reference
----------------------------------
When the search began to treat eyes within one level step as a tie, the logic bench's own ranking
took the same rule, one step added to the kept eye before a later code may win. The reference's
eyes are in volts, so the step of 1 read as one volt, no later code could beat code 0, and
inner_eye_rank passed in the CI run on 16f6116 with the model's best code shown as code 0 and the
kept code at 288% of it, which tested nothing. The forced runs of single_error and replay_model took
code 0 for the same reason. The reference's tie is now one step of the level table in volts (6.25 mV
at tt), a known-answer test covers both units, and the bench ranks code 7 best on the 14 dB channel
again.

Run time of the whole CI
------------------------
The clean-clone CI run on 9a6b92a took 237.4 CPU minutes against 180. Runs of single decks and
benches then showed where the time went and what each change saved.

The characterisation's channel deck gave every channel its own receiver input, seven copies of the
extracted CTLE with one transistor a finger, and read the deck a second time after a ``reset``
before its 1 MHz point. On the CI run's own netlists at tt it took 72 to 80 CPU seconds on a
lightly loaded machine and 365 s with a second copy of it running beside it, nearly all in ngspice's
expansion of subcircuits and parameters, which grows faster than the count of instances. It runs in
every model and lane bench, ten times a CI run. The receiver input now runs once in its own deck,
which gives its admittance and its transfer to the pads seen from rx_p and rx_n, and a passive deck
gives each channel's open-circuit voltage and source impedance. The pads follow from both by the
algebra in the model document, exactly for an AC analysis. The two decks take 17.6 CPU seconds
at tt on the same netlists, their pad voltages match the old deck's within 1.5e-8 of the peak at
tt, ss_cold and ff_cold, and the parameter file at tt changed only in 71 of 14,336 pulse samples,
by one unit in the seventh digit.

The transistor lane on the 2 dB member needed 8.8 Newton iterations a time point where the 14 dB
lane needs 4.1, and rejected 329 points in its first 28 ns, because the trapezoidal rule rings at
nodes of the front end that the large signal drives into compression. A damping of xmu 0.49 took
that window from 31,586 iterations to 6,956 and the rejected points to 2. On the 14 dB lane it
changed nothing in the iteration count, but the ff_cold lane with it gave an eye of 365.1 mV
against 390.1 mV in the CI run, and model agreement 25.1% against the limit of 20%, so only
lane_short ran with xmu 0.49. Its eye at ss_cold moved from 680.3 to 682.4 mV and its agreement
from 9.26% to 8.92%. A damping chosen by its outcome for one bench left the numerical error unknown,
and the converged setting described under "Integration setting of the lane" has since replaced it
for every lane bench.

The lane's clock run, which found the buffer delay before the lane run, was a second ngspice
process that expanded the whole lane netlist again for 6 ns of transient. The lane deck now runs
those 6 ns first, measures the first three even-clock edges after 2 ns, moves its bench clock and
then runs the lane, all in one process. The bench checks the delay that the deck applied against
buffer_delay and sampling_delay on the first run's waveform and stops on a difference above
0.05 ps.

The lane compares 256 bits, two PRBS7 periods in whole words, instead of 304. The model's eye
comparison aligned its own first 254 decisions against the bits that the lane had sent, and with a
shorter run too few offsets remained, so the model's stream appeared to differ from PRBS7 in 126
bits. It is now aligned against a PRBS7 stream one period longer than the window.

The demux bench measured the clock buffer's delay on the third clock edge of a 4 ns run at a 2 ps
step and ran its 96 ns at a 10 ps step, 164 CPU seconds at tt. It now reads the delay on the first
edge, within 0.06 ps of the third at every corner, and runs 93 ns at a 20 ps step, which ends about
3 ns after the last compared word and moves the divider's edges by at most 2.5 ps. It takes 92 CPU
seconds at tt. Figures read on its 5 ps grid moved by at most one step, and the logic's input
delays written from it (flow/io_delays.tcl) changed from 2.945 to 2.940 ns at most. The flow then
printed the same figures as before except a fast setup slack of 2.069 ns instead of 2.064.

A slicer_trim sample took 65 CPU seconds in 23 transient runs. In 16 of the 23 operating points
direct Newton failed and gmin stepping took about 420 iterations. Start values on the CTLE, gain
stage and summer outputs and on the slicer's reference and regulation nodes bring every operating
point to 36 to 47 iterations at tt. A run now ends once the slicer's outputs have settled to
complementary levels, and each search interpolates between the ends of its bracket from the time at
which the latch's sides part, doubling its step while the decision repeats and falling back to
bisection after six runs. Both offsets are bracketed to 0.25 mV. Over the 30 samples at tt the
trim codes are the same as before, the offsets moved by at most 0.14 mV, and a sample takes 8.1
runs and 10.5 CPU seconds on average.

The Python benches ran numpy and scipy with OpenBLAS's own thread pool beside the bench's other
processes. The statistical eyes and budget fits of the family took 54 CPU seconds with the pool
and 27 without, in the same wall time, so every process of the package now runs one thread.

The clean-clone CI run on 6729e43 then took 154.2 CPU minutes and 2246 s of wall time on 8 cores,
with every row met and both configurations signed off. Its model benches reported 317 to 438 CPU
seconds a corner against 453 to 617 on 9a6b92a, its lanes 691 to 960 against 999 to 1325, and
lane_short 717 against 1662, with the same codes and, on the 14 dB channel, eyes within 0.1 mV of the
earlier run.

At the converged 10 ps step (see "Integration setting of the lane") the clean-clone CI run on
9c8a78a took 289.8 CPU minutes and 3973 s of wall time, with two other simulations sharing the
machine. Its four 14 dB lanes took 1466 to 1843 CPU seconds each, lane_short 1400, the model benches
530 to 767 and the flow 36.8 CPU minutes, and the planted faults 685 s of wall time. The aim of 180
CPU minutes is not met, and signoff/pending holds it.

Error count held by a frozen restart
------------------------------------
The PRBS checker's clear, prbs_clear, was registered in the block that holds its values during a
freeze. A restart written in frozen mode set it, and the freeze then held it, so the checker's count
was cleared in every cycle. With one inverted data bit in every fourth byte, the sequencer testbench
read 499 errors frozen in DONE on the logic of c52ee53 and, after a restart written there, 0 after
1007 cycles and 0 after 1002 more. prbs_clear now has its own register, loaded in every cycle, and
the same case reads 500 and 1001 (sequencer testbench in the working tree before ec045ae).

Search start during a freeze
----------------------------
The offset search's start request, search_fresh, was held by the freeze in the same way. A freeze
that landed on the first OFFSET cycle started the search in every frozen cycle, and the first start
zeroed trim_d_even while frozen. Registering search_fresh in every cycle, like prbs_clear, was tried
first and rejected. The start then reached the search in the frozen cycle, and cal (cal_set and not
search_fresh) rose during the freeze while the tap and level of the previous training were still
applied, because their load of zero waits for the freeze to end. The sequencer testbench failed
three checks with it: that cal, tap, level and trims hold while frozen, that the search starts once,
and that tap and level are zero whenever cal is set.

search_fresh now stays a pending request through the freeze, as the code load does, and the search
starts on search_fresh and not frozen. The start and the load then both come in the first cycle
after the freeze, and cal stays low until then. Over 2000 frozen cycles nothing starts and cal, tap,
level and trims hold, and the search starts once after the resume, where the logic of c52ee53 failed
the hold check (sequencer testbench in the working tree before ec045ae).

MIN_EYE on the kept eye
-----------------------
A CTLE pass was accepted when the kept code's inner eye reached MIN_EYE. With the tie of one level
step the kept eye can lie one step below a later eligible code, so a pass with inner eyes of 69, 70,
69, 69, 69, 69 and 69 at codes 0 to 6 was rejected at MIN_EYE 70 by the logic of c52ee53. A register
now follows the widest eligible eye of the pass, the pass is accepted when that eye reaches MIN_EYE,
and LEVEL[14:8] reads it. The same pass is now accepted with LEVEL[14:8] at 70, and a pass of 69,
70, 69, 70, 69, 70 and 69 is rejected at MIN_EYE 71 (sequencer testbench in the working tree before
ec045ae).

Logic bench cases between the two eligibility tests
---------------------------------------------------
A logic that compared the tap with the live run-down level instead of the stored level passed 22 of
the 23 logic bench cases (design review, R6-3), because no case held a code that the two tests judge
differently. ineligible_code now runs twice. The first run, at the reset value of TAP_RATIO (138),
logs the search, and the second runs at a ratio chosen from that log so that one code is marked and
another lies between the rule on the stored level and the same test on the inner eye plus one step.
On the committed tt parameters the ratio is 196, code 7 is marked (tap -10, level 57) and code 6
lies between (8 x 196 = 1568 against 1408 on its inner eye and 1728 on its stored level). family_5db
is now ranked against the model's reference from its own run's cursors, as inner_eye_rank is. With
the planted fault eligible_live_level the bench fails ineligible_code and inner_eye_rank and passes
the other 22 cases, and without it all 24 pass. The bench took 359 CPU seconds against 286 before
(logic bench with signoff sim on the tree of c52ee53 with the logic and logic bench of ec045ae).

Far-end echo of a long channel
------------------------------
A long channel with reflective ends carries its far end's echo in each reflection term at twice the
bulk delay. The first split cut each reflection term in time after every round trip and fitted each
piece on its own. On a reflective test channel of 20.6 dB at 800 MHz (the project's line between
sections of 70 ohm and 34 ohm) the fit missed SDD21 by 0.830 dB at 3.11 GHz and SDD22 by 0.033 at
20 MHz. The slow low-band tail of a reflection reaches past every cut (the lossy line reflects about
0.17 at DC and a few hundredths at 10 MHz), so each piece held a truncated tail that a rational fit
cannot follow. The poles are still relocated for each piece, but the residues of all pieces of a
term are now solved together against the whole term, which gave 0.162 dB and 0.0134 on the same
channel.

The same tail made every piece look large over the whole band, so the matched 17 dB ladder got three
echo pieces a reflection, an order of 676 and a pulse run of 60 CPU seconds against 6. A piece is
now judged only above two echo spacings, which leaves one piece a reflection and an order of 280.
Splitting the transfer terms at a triple transit of 1% of SDD21 left 0.228 dB at 10 MHz against
0.162 dB without the split, so they are split only above 3%. An unweighted residue solve left 0.56
to 0.74 dB at 3.15 GHz, where the 20.6 dB channel is 55 dB down, so the transfer rows are weighted
by ``sqrt(max|SDD21| / |SDD21|)``, floored at the band edge's value. Passivity enforcement first
gave the points without excess a tenth of the weight over the whole band, which left 0.224 dB at
2.61 GHz on the 17 dB channel. The tenth now applies only beyond 3.2 GHz, with up to 60 rounds, for
0.211 dB at 3.20 GHz (fit runs in the working tree before 78863be).

Low band of a low-loss cable
----------------------------
On the low-loss cable case tests/cases/ts_cable.s4p (3 dB at 800 MHz) the fit missed SDD22 by 0.0200
at 10 MHz. Its SDD21 falls below -10 dB nowhere in the band, so the fit's linear complex poles
started near 200 MHz and the reflection missed the first point. Four complex poles log-spaced from
twice the first point now cover the low band, and SDD22 is within 0.0086 with every check met (fit
runs in the working tree before 78863be).

DC and the first point
----------------------
Without a 0 Hz point, DC comes from a trend a + b sqrt(f) + c f of each leg's loss. Over 20 to
100 MHz with the first point left out, the trend missed the true DC loss of the family's channels by
at most 0.39 dB and that of the 20.6 dB reflective test channel by 0.54 dB, while bands up to
200 MHz, 500 MHz and 1 GHz missed by up to 1.23 dB, so the trend takes the 100 MHz after the first
point. A lossy line loses more below about 10 MHz than the trend's form allows, so the reflective
cases get 0.8833 a leg against 0.8686, 0.15 dB high (DC study on the channel files in the working
tree before 78863be).

Straight-line points between DC and the first point held the fit's singular value below 1, but put
SDD22 0.021 to 0.0235 off at 10 MHz on the 17 dB channel and on ts_reflective, because the
reflection turns by about 90 degrees between DC and 10 MHz, and they were removed. A first point
2 dB high on one leg (ts_high_first) gave the file a singular value of 1.10 at 10 MHz and was
refused as not passive, so the first point is now judged against the trend of the others. Leaving an
off-trend first point out of the fit then left SDD22 0.0304 off at 20 MHz on ts_low_first and
ts_high_first, because the echo split's even grid filled 10 MHz by linear interpolation across that
turn. The thru terms of such a point are now brought to the trend for the passivity test and the
fit, its reflections stay as measured, and it is left out of the checks only. Both cases then fit
within 0.111 dB and 0.0044, with cursors within 0.442 mV (fit runs in the working tree before
78863be).

Start at 50 MHz
---------------
ts_start_50mhz is the reflective case from 50 MHz. Its trend over 60 to 130 MHz gives a DC of 0.9732
a leg against 0.8686 (1.0 dB high), and its bulk delay comes out at 7.62 ns against 10.82 ns on the
other reflective cases. The fit's pulse peak reads 189.30 mV against 187.29 mV from the file and its
cursors differ by up to 2.274 mV at cursor +20, against a limit of 1.87 mV for both, while SDD21
(0.323 dB) and SDD22 (0.0058) pass. No band of the trend's form recovers this line's DC from 60 MHz
up, since band tops from 100 MHz to five ripple periods give 0.36 to 1.22 dB too much. The case
stays in the tests as a listed miss. A low-band model of the line itself, with a DC resistance and a
skin term on a line of the measured delay, would be the next step (tests/test_user_cases.py with the
fit of 78863be).

Coarse grid
-----------
On a 50 MHz grid the thru phase of the reflective case turns 2 pi x 50 MHz x 12.94 ns = 4.07 rad a
step, against 0.81 rad on its 10 MHz grid, and the unwrapped phase then gives a slope of -6.97 ns in
place of the delay (generator of the Touchstone cases). A file whose step exceeds 1/(4T), a quarter
turn of the thru's phase at its least delay T, or 1/(T + 15 ns) is now refused with the step that it
needs, and ts_coarse_grid, every fifth point of ts_reflective, is refused with 19.1 MHz
(tests/test_user_cases.py with the fit of 78863be).

SDD11 of the fit
----------------
The bulk delay went back into the fit as lossless lines on the transmitter-side legs, which delayed
that side's own reflection by twice the bulk delay. On a measured cable pair SDD11's impulse peaked
at 28.0 ns against 0.78 ns in the file, and the fit differed from the file by up to 0.193 in band
(design review, R6-8). The delay is now a line on the incident wave that drives the transfer terms
only, so SDD11 and SDD22 keep their measured timing. The report prints SDD11 against the file, which
gave 0.0082 at 3.08 GHz on ts_reflective (make user-channel in the working tree before 78863be) and
0.0147 at 10 MHz on the 17 dB channel's own file (fit run in the same tree).

Time step of the pulse run
--------------------------
On ts_cable the fit's pulse run read a peak of 418.7 mV at a 5 ps step, 421.3 mV at 2 ps and
421.7 mV at 1 ps, against 422.0 mV from the model's own FFT to 80 GHz, so the 5 ps step failed the
peak check, whose limit is 4.23 mV there. The error scales with the square of the step. The pulse
run now takes 2 ps, within 0.4 mV of 1 ps, and a rel of 1 or 10 on the T lines gave the same peak
within 1e-9 V (pulse runs in the working tree before 78863be). The characterisation's own pulse run
of a user's channel (--pulse-only) may carry the same error on a low-loss cable, and it was not
checked.

Reflective cases that show the echo
-----------------------------------
The generated reflective case ts_reflective (the 14 dB construction between a 65 ohm, 1.5 ns section
on the transmitter side and a 40 ohm, 1.1 ns section on the receiver side) does not show the echo
failure. The line's round trip loses 28 dB at 800 MHz, so the far-end echo stays below about
500 MHz, where the fit of c71c213 already placed poles at the echo spacing, and that fit passed the
case with SDD22 within 0.0185 at 10 MHz, SDD21 within 0.210 dB and an order of 338. A second
reflective case on a low-loss cable, ts_cable (3 dB at 800 MHz, 13.12 ns, connector sections of
57 ohm and 44 ohm), keeps 0.0475 of late SDD22 over 1 to 3.2 GHz. The fit of c71c213 fails it as it
failed the measured cable pair, with SDD22 0.0898 off at 0.59 GHz (0.091 on the measured pair) and
cursors 4.41 mV off against a limit of 4.23 mV (fit runs of c71c213 on the generated files). The fit
of 78863be passes both.

The cable's reference pulse, an inverse FFT of the file's SDD21 to 10 GHz, peaks at 423.05 mV,
5.6 mV above the 417.47 mV of the exact model taken to 40 GHz, because the file ends where SDD21 is
still at -9.8 dB and the band edge adds an overshoot. The fit's 421.48 mV passes against that
reference, but a low-loss file that ends this high is checked against a reference with a band-edge
overshoot (generator of the Touchstone cases).

Cost of a fitted channel inside the lane
----------------------------------------
make user-lane on the fit of ts_reflective at ss_hot ran past its 40-minute limit. The lane's
ngspice had run for 32 minutes of wall time (about 27 CPU minutes on a loaded machine) after
8 minutes of characterisation and training, and had not finished. Over the first 6 ns of the same
lane deck the fitted channel took 12050 Newton iterations, 686 time points and 99 rejected points,
against 1423, 373 and 0 for the 14 dB ladder, and 168.6 CPU seconds against 25.8. The fit of c71c213
on the 17 dB channel costs about as much (10968 iterations, 89 rejected points), and so does
ts_reflective with a rel of 1 on its T lines, while the poles of every fit lie within 12 GHz. Alone,
the fitted channel takes about the time points of the ladder (5963 against 5801 over 128 bits of
PRBS7), so the cost comes from its coupling with the lane's front end (clock runs of the lane deck
at ss_hot in the working tree before 78863be). The report's transient cost row runs the channel
alone and does not show it.

The cost came from the subcircuit's port frame. The incident wave was formed by a zero-volt sensing
source, a current-controlled and a voltage-controlled source, and every reflection term closed an
instantaneous loop from the port current back into the port. The same frame with the reflection
terms left out cost what four 50 ohm resistors cost. The ports are now built of voltage-controlled
sources only, with the reflected wave summed on a node of its own and the incident wave formed as
twice the port voltage less the reflected one. Over the 6 ns clock run at ss_hot and the 10 ps step
the fit of ts_reflective then took 3408 Newton iterations and 11 rejected points (55.6 CPU s)
against 10116 and 73 (147.2 CPU s) before and 2210 and 0 (40.5 CPU s) for the 14 dB ladder, and the
fit of the 17 dB channel took the ladder's 2210 and 0 (33.8 CPU s). Neither the Sparse solver
(22137 iterations) nor Gear integration (35821) was a cure in the lane deck. The report gains a row,
lane front-end cost, with the iterations, rejected points and CPU seconds of 18 bits of PRBS7
through the fit into the receiver's input cells at ss_hot, beside the same run of the 14 dB ladder.

The fit of ts_stripline is still slow in that row (16865 iterations and 134 rejected points against
2670 and 0). Its reflection constants are 0.40, so above the fitted band each port looks like
about 117 ohm, and four plain 117 ohm resistors in place of the channel are as slow (10714
iterations, 77 rejected). Bounding the constant term of the reflections has not been tried. make
user-lane was not run again on the new frame. These runs are clock runs and front-end decks in the
working tree after 9c8a78a, taken while another run loaded the machine, so their CPU seconds moved
by up to 40% between identical runs.

Clock search test on the old step
---------------------------------
When the lane's maximum step went from 20 ps to 10 ps, the clock search test still ran its second
run at a hard-coded 20 ps while the search's first run took the lane's new step, so the two runs
placed the even clock 0.40 ps apart against the test's 0.1 ps, and make check failed in a
clean-clone CI run on df7dd9c. The test now takes its second run's step from the lane's own
setting, and the CI run on 9c8a78a passed it.

Integration setting of the lane
-------------------------------
Every lane bench runs with one integration setting, chosen by a convergence run on the 14 dB channel
and the 2 dB member at ff_cold and ss_cold, which make convergence runs outside CI: trapezoidal at a
10 ps maximum step, with reltol 1e-3, abstol 1e-6, vntol 1e-5 and KLU. Damping is no longer an
option of the lane bench. A setting settles when, on each of the four cases, its eye is within 2% of
the eye at half its maximum step and its model agreement within 2 percentage points of it. The
agreement is read in points because it is already a share of the eye and the model's eye does not
move with the lane's setting. The cheapest settled setting by CPU seconds a bit, summed over the
four cases, is used.

The 20 ps step of the earlier lane runs did not settle. On the 14 dB lane at ff_cold halving it
moved the eye by 4.20% (390.1 mV to 407.2 mV) and the agreement by 4.91 points (17.06% to 12.15%).
At 10 ps against 5 ps the eye moved by at most 0.58% and the agreement by at most 0.59 points. Every
run reused its case's codes and trims (the 14 dB codes of the CI run on 6729e43, and for the 2 dB
member code 1 at high gain, tap -15, level 79 at ff_cold and code 1 at low gain, tap -11, level 61
at ss_cold) and received 256 bits without error and 240 replayed bits without error. The runs used
the model of c52ee53, without the CTLE's delay (lane bench runs outside signoff on the tree of
c52ee53 with the present lane bench, each on the deck, codes and trims of a signoff sim run at
20 ps).

=====  ========  ========  =========  ===========  =======
step   case      eye (mV)  agreement  CPU s a bit  settled
=====  ========  ========  =========  ===========  =======
20 ps  14 dB ff  390.1     17.06%     2.69         no
20 ps  14 dB ss  740.1     4.91%      2.33         yes
20 ps  2 dB ff   842.6     5.55%      2.87         yes
20 ps  2 dB ss   680.3     9.26%      4.56         yes
10 ps  14 dB ff  407.2     12.15%     3.91         yes
10 ps  14 dB ss  752.3     3.21%      3.75         yes
10 ps  2 dB ff   856.9     3.78%      3.60         yes
10 ps  2 dB ss   672.9     10.46%     3.38         yes
5 ps   14 dB ff  408.7     11.74%     6.37
5 ps   14 dB ss  754.7     2.89%      6.23
5 ps   2 dB ff   852.0     4.37%      5.81
5 ps   2 dB ss   675.0     10.12%     5.62
=====  ========  ========  =========  ===========  =======

The cases are the 14 dB channel and the 2 dB member at ff_cold (ff) and ss_cold (ss), each with the
present tolerances, and settled compares a step with half of it. The 10 ps transients ran to their
end, but the bench stopped after ngspice, so their figures come from the lane bench's own analysis
of each run's waveforms, and their CPU time was not recorded. Their column gives ngspice's wall
time, which bounds it from above. On the 2 dB member at ss_cold the 20 ps step costs more than
10 ps, because the trapezoidal rule rings there and rejects points at the longer step. At 10 ps
with tighter tolerances (reltol 1e-4, abstol 1e-9, vntol 1e-6) the eye moved by about 0.05% and the
agreement by less than 0.1 point on both cases at ss_cold (752.7 mV and 3.17% on the 14 dB channel,
672.5 mV and 10.53% on the 2 dB member) at 2.5 to 3 times the CPU time. The same pair at ff_cold was
stopped unfinished, so the tolerances are shown settled at ss_cold only. Gear integration and
tighter tolerances at 20 ps were not run.
