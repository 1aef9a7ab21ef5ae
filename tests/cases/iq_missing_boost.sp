ground and SRE rest currents of a stand-in with no release boost device, which must give no figure
* the first-cut driver: Mp at 5 uA and Mn at 2 uA, no Mb
.include stand_in_pumreg.inc

.subckt first_cut_loop vin vss vref gate n1 n2
xdriver vin vss gate n1 n2 first_cut_driver
vfb fb vref 0
.ends

.subckt first_cut_driver vin vss out n1 n2
xmp out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5
xmn out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends

.subckt stand_in_pumreg vin vss vref vout
rbias vin vss 100k
vhold vin vout 1.0
vgate gate vss 1.0
vn1 vin n1 0.6
vn2 n2 vss 0.5632
xloop vin vss vref gate n1 n2 first_cut_loop
.ends

vsupply supply 0 2.8
rsupply supply vin 1
vreference vref 0 1.2
xdut vin ground vref vout stand_in_pumreg
vground ground 0 0
iload vout 0 50u
.include ../../bench/drive_probes.inc
.include ../../bench/iq.inc
.end
