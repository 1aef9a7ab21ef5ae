* pumreg feedback divider, ratio 1.5 from unit count

.subckt pumreg_divider vout fb vss

* nine 60 kOhm units, three over six, 3.3 uA at 1.8 V
* w = 1 um keeps the unit's mismatch near 0.3 % (1/sqrt(w l) scaling)
xtop1 vout top12 vss sky130_fd_pr__res_high_po w=1 l=184
xtop2 top12 top23 vss sky130_fd_pr__res_high_po w=1 l=184
xtop3 top23 fb vss sky130_fd_pr__res_high_po w=1 l=184
xbot1 fb bot12 vss sky130_fd_pr__res_high_po w=1 l=184
xbot2 bot12 bot23 vss sky130_fd_pr__res_high_po w=1 l=184
xbot3 bot23 bot34 vss sky130_fd_pr__res_high_po w=1 l=184
xbot4 bot34 bot45 vss sky130_fd_pr__res_high_po w=1 l=184
xbot5 bot45 bot56 vss sky130_fd_pr__res_high_po w=1 l=184
xbot6 bot56 vss vss sky130_fd_pr__res_high_po w=1 l=184

* dummies at both ends of the array
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=1 l=184
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=1 l=184

* estimated wire loads
cw_fb fb vss 20f
cw_vout vout vss 20f

.ends pumreg_divider
