output error largest at 2.2 V input: vout = 2.4 - 0.2 vin - 10 Ohm x iload, worst 8.86 % at 2.2 V and 0.05 mA
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload vout 0 50u
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/accuracy.inc
.end
