pumreg load step 0.05 to 5 mA and back
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg

* drive currents of Mp and Mn for the SRE delays
.save all @m.xdut.xloop.xdriver.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xloop.xdriver.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]

.include nodeset.inc
.include loadstep.inc
.include sre_delays.inc

* waveforms for the datasheet plot, in the run folder
.control
wrdata waveforms.txt v(vout) v(xdut.gate) v(xdut.ea_out)
.endc
.end
