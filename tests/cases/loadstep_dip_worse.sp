load-step measures on a dip of 150 mV and an overshoot of 100 mV
* up step: 1.80 V, dip to 1.65 V at 10.05 us, linear back to 1.79 V at 11 us (leaves the band until 10.878 us)
* down step: 1.79 V, peak at 1.89 V at 30.05 us, linear back to 1.80 V at 30.5 us (inside the band from 30.44 us)
vvout vout 0 pwl(0 1.8 10u 1.8 10.05u 1.65 11u 1.79 30u 1.79 30.05u 1.89 30.5u 1.8 50u 1.8)
.include ../../bench/loadstep.inc
.end
