pumreg load step 0.05 to 5 mA and back
.include ../spice/pumreg.spice

* supply through 1 Ohm, reference through 10 kOhm
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k

xdut vin 0 vref vout pumreg

.include nodeset.inc

* Without nodesets on the gate and ea_out, 1 of 10 mismatch samples at ss_2v2_70C and 2 of
* 10 at tt_2v8_27C started from a false point (vout at 1.39 to 2.48 V). At 0.05 mA the gate
* sits about 0.8 V and ea_out about 1.2 V below vin.
.nodeset v(xdut.gate)={vdd-0.8} v(xdut.ea_out)={vdd-1.2}

* drive currents of Mp and Mn for the SRE delays, saved before the transient
.include drive_probes.inc
.control
save all $mn_saves $mp_saves
.endc
.include loadstep.inc
.include sre_delays.inc

* waveforms for the datasheet plot, in the run folder
.control
wrdata waveforms.txt v(vout) v(xdut.gate) v(xdut.ea_out)
.endc
.end
