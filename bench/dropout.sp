pumreg dropout at 5 mA
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg
iload vout 0 5m

.include nodeset.inc
.include dropout.inc
.end
