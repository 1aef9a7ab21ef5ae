settled-window error of an output that oscillates about 1.8 V
* 50 mV, 1 MHz ringing from 60 us on: 2.78 %, though the mean is exact
vvout vout 0 sin(1.8 50m 1meg 60u)
.include ../../bench/function.inc
.end
