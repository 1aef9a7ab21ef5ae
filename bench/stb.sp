pumreg main loop gain, broken at the driver input
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

.param iload=50u
iload vout 0 {iload}

* EA output on the return side, driver input on the forward side
xdut vin 0 vref vout loop_back loop_forward gate gate pumreg_loop
vprobe loop_forward loop_back dc 0 ac 0
iprobe 0 loop_back dc 0 ac 0

.include nodeset_loop.inc
.include tian.inc
.end
