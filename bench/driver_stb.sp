pumreg driver loop gain, broken at the driver's feedback pin
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

.param iload=50u
iload vout 0 {iload}

* gate on the return side, the driver's feedback pin on the forward side
xdut vin 0 vref vout ea_out driver_in loop_back loop_forward pumreg_loop

* The main loop would null the gate at low frequency and hide the driver's own loop, so it
* stays closed for the operating point only: 1 GH in series, and 1 F holding the driver input.
lmain ea_out driver_in 1g
cmain driver_in 0 1
vprobe loop_forward loop_back dc 0 ac 0
iprobe 0 loop_back dc 0 ac 0

.include nodeset_loop.inc
.include tian.inc
.end
