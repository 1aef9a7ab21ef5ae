start-up settling of an output that dips out of 3 % once more at 40 us
* 1.8 V from 15 us, a dip to 1.70 V between 40 and 42 us: last outside at 41.46 us, peak 1.8 V
vvout vout 0 pwl(0 0 15u 1.8 40u 1.8 41u 1.7 42u 1.8 60u 1.8)
.include ../../bench/startup.inc
.end
