pumreg function: start-up from a 10 us ramp, then 0.05 mA and 5 mA
.include ../spice/pumreg.spice

* supply ramp through 1 Ohm, reference through 10 kOhm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg

* 0.05 mA from the start, 5 mA from 80 us with a 100 ns edge
rlight vout 0 36k
iheavy vout 0 pwl(0 0 80u 0 80.1u 4.95m)

.include function.inc
.end
