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
* Each run starts from the 0.05 mA operating point and ramps to its load in 1 us. Started at
* 5 mA, the operating point at ss_2v2_0C failed gmin and source stepping in up to 14 of 30
* mismatch samples, and ngspice's transient fallback left two of them short of regulation
* after the 20 us settle.
iload vout 0 pwl(0 50u 1u {iload})

.include nodeset.inc
.include drive_probes.inc
.include iq.inc
.end
