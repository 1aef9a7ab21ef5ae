settled-window error with the larger error in the 5 mA window
* light window: 1.81 V flat (0.556 %), heavy window: 1.8 V with a peak at 1.854 V (3 %)
vvout vout 0 pwl(0 0 10u 1.81 80.1u 1.8 110u 1.8 111u 1.854 112u 1.8 120u 1.8)
.include ../../bench/function.inc
.end
