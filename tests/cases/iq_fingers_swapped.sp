ground and SRE rest currents of a stand-in whose Mp is two fingers, one drawn with drain and source swapped: Mp 5 uA in all
* each finger carries 2.5 uA (0.0707 V overdrive); a sum that ignored the swapped finger's sign would read 0
* ground: 28 uA in 100 kOhm across 2.8 V, plus Mp's 5 uA, which returns through the gate source
.include stand_in_pumreg.inc

.subckt finger_driver vin vss out in n1 n2 bth
x1 out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5
x2 vin n1 out vin sky130_fd_pr__pfet_g5v0d10v5
x3 out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5
x4 in bth vin vin sky130_fd_pr__pfet_g5v0d10v5
vupth upth vss 0
x5 out upth vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends

.subckt finger_loop vin vss vref gate n1 n2 n3
xdriver vin vss gate gate n1 n2 n3 finger_driver
vfb fb vref 0
.ends

.subckt stand_in_pumreg vin vss vref vout
rbias vin vss 100k
vhold vin vout 1.0
vgate gate vss 1.0
vn1 vin n1 0.5707
vn2 n2 vss 0.5632
vn3 vin n3 0
xloop vin vss vref gate n1 n2 n3 finger_loop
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
