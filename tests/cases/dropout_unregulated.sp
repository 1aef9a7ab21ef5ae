dropout shift of an output at 0.4 V, which must give no figure
vsupply vin 0 2.5
eline line 0 vin 0 0.05
vbase vout line 0.275
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/dropout.inc
.end
