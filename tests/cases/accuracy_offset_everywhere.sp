output error with the feedback node 30 mV below vref at every point, an EA offset that moves every point alike and is kept
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload vout 0 50u
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator offset=-0.03
.include ../../bench/accuracy.inc
.end
