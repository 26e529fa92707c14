channel pulse responses: bench transmitter, channel, coupling and the receiver input, ac
@includes@

vdd vdd 0 {vdd}

* each channel ends in its own receiver input, with the ctle at code 4 and cal off
* the gain stage outputs carry 20 fF of wire and the two summer inputs as a 30 fF estimate,
* and the bias outputs of the blocks left out see a diode-like 24k load
@blocks@

* exactly the grid of a 2048-point transform at 16 samples a UI (12.5 MHz steps to 12.8 GHz)
.control
set num_threads=1
ac lin 1024 12.5meg 12.8g
@differences@
write channel.raw @vectors@

* the gain near dc for the zero bin. reset first, because the operating point that
* follows the sweep in the same circuit costs several times as much
reset
ac lin 1 1meg 1meg
@differences@
write channel_low.raw @vectors@
quit 0
.endc
.end
