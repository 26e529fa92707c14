receiver input seen from rx_p and rx_n: admittance and transfer to the pads, ac
@includes@

vdd vdd 0 {vdd}

* one receiver input as in the lane, with the ctle at code 4 and cal off
* the gain stage outputs carry 20 fF of wire and the two summer inputs as a 30 fF estimate,
* and the bias outputs of the blocks left out see a diode-like 24k load
xbias ibias ib_ctle ib_gain ib_se ib_so ib_de ib_do ib_ee ib_eo vdd 0 bias
iref vdd ibias 100u
rload_se ib_se 0 24k
rload_so ib_so 0 24k
rload_de ib_de 0 24k
rload_do ib_do 0 24k
rload_ee ib_ee 0 24k
rload_eo ib_eo 0 24k
ccouple_p rx_p pad_p 100n
ccouple_n rx_n pad_n 100n
xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm 0 vdd 0 0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain 0 vdd 0 gain_stage
cw_pad_p pad_p 0 10f
cw_pad_n pad_n 0 10f
cw_ctle_p ctle_p 0 10f
cw_ctle_n ctle_n 0 10f
cw_gain_p gain_p 0 50f
cw_gain_n gain_n 0 50f

* the channel holds rx_p and rx_n at 0 V dc, so these sources keep the operating point
vrx_p rx_p 0 dc 0 ac 1
vrx_n rx_n 0 dc 0 ac 0

.save v(pad_p) v(pad_n) i(vrx_p) i(vrx_n)

* exactly the grid of a 2048-point transform at 16 samples a UI (12.5 MHz steps to 12.8 GHz),
* then 1 MHz for the zero bin. the runs follow each other without a reset, because reading the
* cells again costs more than the operating point that each run repeats
.control
set num_threads=1
ac lin 1024 12.5meg 12.8g
write receiver_p.raw v(pad_p) v(pad_n) i(vrx_p) i(vrx_n)

alter vrx_p acmag = 0
alter vrx_n acmag = 1
ac lin 1024 12.5meg 12.8g
write receiver_n.raw v(pad_p) v(pad_n) i(vrx_p) i(vrx_n)
ac lin 1 1meg 1meg
write receiver_n_low.raw v(pad_p) v(pad_n) i(vrx_p) i(vrx_n)

alter vrx_p acmag = 1
alter vrx_n acmag = 0
ac lin 1 1meg 1meg
write receiver_p_low.raw v(pad_p) v(pad_n) i(vrx_p) i(vrx_n)
quit 0
.endc
.end
