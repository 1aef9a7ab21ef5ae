start-up settling of an output that overshoots to 1.95 V at 20 us and is back to 1.8 V at 30 us
* inside 3 % (1.746 to 1.854 V) from 26.4 us on: settle_us = 26.4, peak 1.95 V
vvout vout 0 pwl(0 0 20u 1.95 30u 1.8 60u 1.8)
.include ../../bench/startup.inc
.end
