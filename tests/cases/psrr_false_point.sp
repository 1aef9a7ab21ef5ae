supply rejection of the 10:1 divider with its feedback node 30 mV above vref, which must give no figure
vsupply vin 0 dc 18 ac 1
rtop vin vout 9k
rbottom vout 0 1k
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator offset=0.03
.include ../../bench/psrr.inc
.end
