supply rejection of a deck whose input node is misnamed, which must give no figure
vsupply supply_pin 0 dc 2.8 ac 1
rtop supply_pin vout 9k
rbottom vout 0 1k
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/psrr.inc
.end
