ground and SRE rest currents of a stand-in with Mp, Mn and Mb but no up-step boost Mun, which must give no figure
.include stand_in_pumreg.inc

.subckt no_up_boost_loop vin vss vref gate n1 n2 n3
xdriver vin vss gate gate n1 n2 n3 no_up_boost_driver
vfb fb vref 0
.ends

.subckt no_up_boost_driver vin vss out in n1 n2 bth
xmp out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5
xmn out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5
xmb in bth vin vin sky130_fd_pr__pfet_g5v0d10v5
.ends

.subckt stand_in_pumreg vin vss vref vout
rbias vin vss 100k
vhold vin vout 1.0
vgate gate vss 1.0
vn1 vin n1 0.5632
vn2 n2 vss 0.5775
vn3 vin n3 0.6
xloop vin vss vref gate n1 n2 n3 no_up_boost_loop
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
