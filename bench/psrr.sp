pumreg supply rejection at 5 mA
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg
iload vout 0 5m

.include nodeset.inc
.include psrr.inc
.end
