slicer clock to latched output with 30 mV differential input
* run from benches/design; change the corner by including another slicer_corner_*.spice
.include slicer_corner_tt.spice
.include ../../build/xschem/slicer.spice

.param vcm={vdd-0.35}

vvdd vdd 0 {vdd}
ib vdd ibias 25u

* 800 MHz clock through 50 ohm
vck ck_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
rck ck_src clk 50

* input alternates between +30 mV and -30 mV, changing while clk is low
vinp inp_src 0 {vcm}
vstep inp_step inp_src dc 0 pulse(0.03 -0.03 1.45n 20p 20p 1.23n 2.5n)
vinn inn_src 0 {vcm}
rinp inp_step in_p 300
rinn inn_src in_n 300

x1 in_p in_n clk 0 0 0 0 0 0 0 0 0 0 0 0 0 ibias q qb vdd 0 slicer

* demux input and tap gate load estimate
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 2p 6.5n
let vhalf = v(vdd)[0] / 2
meas tran q_rise trig v(clk) val=vhalf rise=1 td=5.5n targ v(q) val=vhalf rise=1 td=5.5n
meas tran q_fall trig v(clk) val=vhalf rise=1 td=4.2n targ v(q) val=vhalf fall=1 td=4.2n
meas tran qb_rise trig v(clk) val=vhalf rise=1 td=4.2n targ v(qb) val=vhalf rise=1 td=4.2n
meas tran qb_fall trig v(clk) val=vhalf rise=1 td=5.5n targ v(qb) val=vhalf fall=1 td=5.5n
meas tran supply avg i(vvdd) from=3.75n to=6.25n
let clk_to_q_ps = max(max(q_rise, q_fall), max(qb_rise, qb_fall)) * 1e12
let supply_ua = -supply * 1e6
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "supply_ua = $&supply_ua"
.endc
.end
