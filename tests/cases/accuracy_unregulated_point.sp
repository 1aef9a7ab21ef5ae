output with the feedback node 30 mV below vref at 3.3 V and 3.515 mA only, which the transient from its neighbour also reads, so there is no figure
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
rsource shifted vout 10
iload vout 0 50u
vreference vref 0 1.2
xdut vref dip stand_in_regulator_dip

* the load current from the drop across rsource
bdip dip 0 v = (v(vin) > 3 ? 1 : 0)*exp(-((v(shifted) - v(vout))/10 - 3.515m)*((v(shifted) - v(vout))/10 - 3.515m)/(0.15m*0.15m))

.subckt stand_in_feedback_dip vref dip
bfb fb 0 v = v(vref) - 0.03*v(dip)
.ends

.subckt stand_in_regulator_dip vref dip
xloop vref dip stand_in_feedback_dip
.ends

.include ../../bench/accuracy.inc
.end
