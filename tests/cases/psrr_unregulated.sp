supply rejection of a divider whose output sits at 0.28 V, which must give no figure
vsupply vin 0 dc 2.8 ac 1
rtop vin vout 9k
rbottom vout 0 1k
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/psrr.inc
.end
