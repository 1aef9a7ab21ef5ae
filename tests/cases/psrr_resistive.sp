supply rejection of a flat 10:1 divider from 18 V: 20 dB at both frequencies
vsupply vin 0 dc 18 ac 1
rtop vin vout 9k
rbottom vout 0 1k
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/psrr.inc
.end
