pumreg load step without the slew-rate enhancement, for the datasheet
.include ../spice/generated/pumreg_nosre.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg_nosre

.include nodeset.inc
.include loadstep.inc

* waveforms for the datasheet plot, in the run folder
.control
wrdata waveforms.txt v(vout) v(xdut.gate) v(xdut.ea_out)
.endc
.end
