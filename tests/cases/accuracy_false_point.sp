output error with the feedback node 30 mV below vref at 2.2 V input only, a false operating point at one sweep point, which must give no figure
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload vout 0 50u
vreference vref 0 1.2
xdut vref vin stand_in_regulator_step

* fb sits at vref except below 2.3 V input
.subckt stand_in_feedback_step vref vin
bfb fb 0 v = v(vref) - (v(vin) < 2.3 ? 0.03 : 0)
.ends

.subckt stand_in_regulator_step vref vin
xloop vref vin stand_in_feedback_step
.ends

.include ../../bench/accuracy.inc
.end
