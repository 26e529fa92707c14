channel open-circuit voltages and source impedances at rx_p and rx_n, ac
@includes@

* every bench transmitter follows vdrive, and every rx node takes the current of vinject_p or
* vinject_n, so three runs give each channel's open-circuit voltage and its source impedance
vdrive drive 0 dc 0 ac 1
vinject_p inject_p 0 dc 0 ac 0
vinject_n inject_n 0 dc 0 ac 0

@blocks@

.save @vectors@

* exactly the grid of a 2048-point transform at 16 samples a UI (12.5 MHz steps to 12.8 GHz),
* then 1 MHz for the zero bin. reset before every further run: a second run of the same circuit
* first frees the inductors' branch equations one at a time, which costs more than reading the
* deck again
.control
set num_threads=1
ac lin 1024 12.5meg 12.8g
write channel_open.raw @vectors@

reset
alter vdrive acmag = 0
alter vinject_p acmag = 1
ac lin 1024 12.5meg 12.8g
write channel_p.raw @vectors@

reset
alter vdrive acmag = 0
alter vinject_n acmag = 1
ac lin 1024 12.5meg 12.8g
write channel_n.raw @vectors@

reset
ac lin 1 1meg 1meg
write channel_open_low.raw @vectors@

reset
alter vdrive acmag = 0
alter vinject_p acmag = 1
ac lin 1 1meg 1meg
write channel_p_low.raw @vectors@

reset
alter vdrive acmag = 0
alter vinject_n acmag = 1
ac lin 1 1meg 1meg
write channel_n_low.raw @vectors@
quit 0
.endc
.end
