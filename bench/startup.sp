pumreg start-up from a 10 us supply ramp
.include ../spice/pumreg.spice

* supply ramped from zero through 1 Ohm, reference through 10 kOhm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

* every node starts at 0 V (uic), so the bias core starts from zero current
xdut vin 0 vref vout pumreg

* 0.05 mA as a resistor, so the load does not pull the output below ground before it starts
rload vout 0 36k

.include startup.inc
.end
