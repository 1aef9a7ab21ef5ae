supply rejection of a deck whose input node is misnamed, which must give no figure
vsupply supply_pin 0 dc 2.8 ac 1
rtop supply_pin vout 9k
rbottom vout 0 1k
.include ../../bench/psrr.inc
.end
