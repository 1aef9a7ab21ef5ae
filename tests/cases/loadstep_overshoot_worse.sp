load-step measures on a dip of 60 mV and an overshoot of 170 mV
* up step: 1.80 V, dip to 1.74 V at 10.05 us, back to 1.79 V at 10.2 us (inside the band from 10.116 us)
* down step: 1.79 V, peak at 1.96 V at 30.05 us, linear back to 1.80 V at 32.05 us (leaves the band until 31.825 us)
vvout vout 0 pwl(0 1.8 10u 1.8 10.05u 1.74 10.2u 1.79 30u 1.79 30.05u 1.96 32.05u 1.8 50u 1.8)
.include ../../bench/loadstep.inc
.end
