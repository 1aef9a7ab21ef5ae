output with a false operating point at 3.3 V and 3.515 mA whose transient from its neighbour has not settled, which must give no figure
* the deck of accuracy_false_point_mended.sp with 230 Ohm x (iload - iload lagged 30 us) added
* to vout: nothing at DC, but 45 us after the 1 us ramp of the transient that solves the point
* again vout still moves by about 9 mV from one 10 us window to the next
vsupply vin 0 2.8
eideal ideal 0 vin 0 -0.2
vshift shifted ideal 2.4
bbump bumped shifted v = 0.35*v(dip)*(v(state) < 0.25 ? 1 : -1)
bslow slowed bumped v = 230*(v(lagin) - v(lagged))
rsource slowed vout 10
iload vout 0 50u
vreference vref 0 1.2
xdut vref state stand_in_regulator_latch

* the load current from the drop across rsource, and the same lagged 30 us
bdip dip 0 v = (v(vin) > 3 ? 1 : 0)*exp(-((v(slowed) - v(vout))/10 - 3.515m)*((v(slowed) - v(vout))/10 - 3.515m)/(0.15m*0.15m))
blag lagin 0 v = (v(slowed) - v(vout))/10
rlag lagin lagged 30k
clag lagged 0 1n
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
