dropout shift of an output with 50 mV/V line sensitivity: 20 mV from 2.5 to 2.1 V
vsupply vin 0 2.5
eline line 0 vin 0 0.05
vbase vout line 1.675
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/dropout.inc
.end
