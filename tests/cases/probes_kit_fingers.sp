two fingers of one PMOS, the second drawn with drain and source swapped, on the kit's models: both deliver about 16.7 uA into out
* the test puts the kit's path in place of PDK_ROOT
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt finger_driver vin out n1
x1 out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
x2 vin n1 out vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends

vsupply vin 0 2.8
vout out 0 1.8
vgate n1 0 1.6
xdut vin out n1 finger_driver

.control
listing > drive_listing.txt
shell python3 $ROOT/scripts/probes.py drive_listing.txt drive_probes.txt xdut mp=pfet:n1:out:vin
source drive_probes.txt
remcirc
op
let mp_ua = 1e6*($mp_sum)
let out_ua = 1e6*i(vout)
print mp_ua out_ua
.endc
.end
