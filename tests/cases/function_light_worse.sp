settled-window error with the larger error in the 0.05 mA window
* light window: 1.8 V with a dip to 1.764 V (2 %), heavy window: 1.79 V flat (0.556 %)
vvout vout 0 pwl(0 0 10u 1.8 65u 1.8 66u 1.764 67u 1.8 80.1u 1.79 120u 1.79)
.include ../../bench/function.inc
.end
