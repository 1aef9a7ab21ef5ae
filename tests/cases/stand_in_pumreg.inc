* stand-in for pumreg with the hierarchy, node and device names that the measures read
* (level-1 devices with round numbers, for measure tests only)

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b stand_in_n w=10u l=1u
.model stand_in_n nmos level=1 vto=0.5 kp=100u
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b stand_in_p w=10u l=1u
.model stand_in_p pmos level=1 vto=-0.5 kp=100u
.ends

* the drive devices: Mp and the release boost Mb from vin to the gate, Mn and the up-step boost
* Mun from the gate to ground, their gates driven from outside (Mun's from a source of mun_gate
* volts, off by default)
.subckt stand_in_driver vin vss out in n1 n2 bth mun_gate=0
xmp out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5
xmn out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5
xmb in bth vin vin sky130_fd_pr__pfet_g5v0d10v5
vupth upth vss {mun_gate}
xun out upth vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends

* the feedback node sits at vref + offset
.subckt stand_in_loop vin vss vref gate n1 n2 n3 offset=0 mun_gate=0
xdriver vin vss gate gate n1 n2 n3 stand_in_driver mun_gate={mun_gate}
vfb fb vref {offset}
.ends
