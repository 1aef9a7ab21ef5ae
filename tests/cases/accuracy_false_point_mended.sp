output with a false operating point at 3.3 V and 3.515 mA that a transient from its neighbour mends: worst 14.16 % there
* vout = 2.4 - 0.2 vin - 10 Ohm x iload, plus 0.35 V at that point on the regulated branch and
* minus 0.35 V on the false one. dip is 1 at 3.3 V and 3.515 mA only, and state has the
* regulated root -2 dip^4 and, while dip is near 1, two more roots near 1, the lower of which
* Newton reaches from the point before. There fb is 30 mV above vref.
* regulated: 2.4 - 0.66 - 0.03515 + 0.35 = 2.05485 V, 14.158 %
* false point kept: 1.35485 V, 24.73 %, and the sweep void; point dropped: 8.861 %
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
bbump bumped shifted v = 0.35*v(dip)*(v(state) < 0.25 ? 1 : -1)
rsource bumped vout 10
iload vout 0 50u
vreference vref 0 1.2
xdut vref state stand_in_regulator_latch

* the load current from the drop across rsource
bdip dip 0 v = (v(vin) > 3 ? 1 : 0)*exp(-((v(bumped) - v(vout))/10 - 3.515m)*((v(bumped) - v(vout))/10 - 3.515m)/(0.15m*0.15m))
bstate 0 state i = (v(state) + 2*v(dip)*v(dip)*v(dip)*v(dip))*((v(state) - 1)*(v(state) - 1) + 0.5 - 0.75*v(dip))
rstate state 0 1g

.subckt stand_in_feedback_latch vref state
bfb fb 0 v = v(vref) + (v(state) > 0.25 ? 0.03 : 0)
.ends

.subckt stand_in_regulator_latch vref state
xloop vref state stand_in_feedback_latch
.ends

.include ../../bench/accuracy.inc
.end
