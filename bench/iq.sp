pumreg ground current and SRE rest current
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

* the ground pin returns through a 0 V source, whose current is the ground current
xdut vin ground vref vout pumreg
vground ground 0 0

.param iload=50u
iload vout 0 {iload}

.include nodeset.inc
.include drive_probes.inc
.include iq.inc
.end
