accuracy of a deck with no feedback node, which must give no figure
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload vout 0 50u
.include ../../bench/accuracy.inc
.end
