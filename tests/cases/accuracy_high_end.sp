output error largest at 3.3 V input: vout = 0.5 vin + 0.5 + 10 Ohm x iload, worst 22.22 % at 3.3 V and 5 mA
vsupply vin 0 2.8
eideal ideal 0 vin 0 0.5
vshift shifted ideal 0.5
rsource shifted vout 10
iload 0 vout 50u
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/accuracy.inc
.end
