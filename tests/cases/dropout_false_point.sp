dropout shift of an output at 1.8 V whose feedback node sits 20 mV below vref, which must give no figure
vsupply vin 0 2.5
eline line 0 vin 0 0.05
vbase vout line 1.675
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator offset=-0.02
.include ../../bench/dropout.inc
.end
