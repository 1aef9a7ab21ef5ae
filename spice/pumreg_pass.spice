* pumreg pass device with its sense copy

.subckt pumreg_pass vin gate vout isense

* pass device, 100 fingers of 50 um
* 5 mm is the narrowest that holds 5 mA at 0.3 V drop with the gate at 0.9 V (ss, 0 C, 2.1 V)
* one instance per 1 mm because the kit's models bin on total width up to 1 mm
xpass1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=145 as=160 pd=1006 ps=1107
xpass2 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=145 as=160 pd=1006 ps=1107
xpass3 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=145 as=160 pd=1006 ps=1107
xpass4 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=145 as=160 pd=1006 ps=1107
xpass5 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=145 as=160 pd=1006 ps=1107

* sense copy, one finger of the same 50 um (1/100)
xsense isense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* estimated wire loads
cw_gate gate vin 0.5p
cw_vout vout 0 0.5p

.ends pumreg_pass
