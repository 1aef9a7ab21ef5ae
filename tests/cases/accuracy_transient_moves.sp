output whose DC sweep reads 8 mV below the settled transient, which must give no figure
* vout = 1.79 + 2 mV/V x vin at DC, and 8 mV higher from 1 us on in the transient;
* the worst sweep point is 2.2 V (1.7944 V), which settles at 1.8024 V
vsupply vin 0 2.8
vstep step 0 pwl(0 0 1u 0.008)
bout vout 0 v = 1.79 + 0.002*v(vin) + v(step)
iload vout 0 50u
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/accuracy.inc
.end
