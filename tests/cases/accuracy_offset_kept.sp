output error with the feedback node 8 mV above vref, inside the EA's offset: vout = 2.4 - 0.2 vin + 10 Ohm x iload, worst 11.67 % at 2.2 V and 5 mA
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload 0 vout 50u
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator offset=0.008
.include ../../bench/accuracy.inc
.end
