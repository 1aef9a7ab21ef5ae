* pumreg bias generator

* A beta multiplier sets the bias from the Vgs difference between a unit-density
* NMOS diode and twenty units over a res_high_po resistor, and its diodes give
* nb and pb directly. Two more unit branches make ncas and pcas, each a cascode
* diode on 600 kOhm, so a cascoded unit sits at I R. Start-up is a one-shot:
* rst holds low from power-on, trip pulls pb into nb, and once the core current
* charges rst the start-up devices carry only leakage.

.subckt pumreg_bias vin vss nb pb ncas pcas

* core, nb diode of four units two by two
* one unit alone gave about 7 % sigma in the unit current at tt, four give about 4 %
* its top pair sits on nref_mid, so body effect puts a cascoded load unit about 9 % above the core current
xcore_nref1 nb nb nref_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nref2 nb nb nref_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nref3 nref_mid nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nref4 nref_mid nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, twenty units over the resistor (K = 20), a 4 x 6 array with nref
xcore_nk1 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk2 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk3 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk4 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk5 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk6 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk7 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk8 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk9 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk10 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk11 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk12 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk13 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk14 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk15 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk16 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk17 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk18 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk19 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_nk20 pb nb deg vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core resistor, five 60 kOhm units (300 kOhm)
* 0.46 uA in the core and 0.5 uA in a cascoded load unit at tt, with dVgs about 0.14 V across it
xcore_r1 deg deg12 vss sky130_fd_pr__res_high_po w=1 l=184
xcore_r2 deg12 deg23 vss sky130_fd_pr__res_high_po w=1 l=184
xcore_r3 deg23 deg34 vss sky130_fd_pr__res_high_po w=1 l=184
xcore_r4 deg34 deg45 vss sky130_fd_pr__res_high_po w=1 l=184
xcore_r5 deg45 vss vss sky130_fd_pr__res_high_po w=1 l=184

* core, pb diode and its mirror into nb, four units two by two each
xcore_pref1 pref_mid pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pref2 pref_mid pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pref3 pb pb pref_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pref4 pb pb pref_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pmir1 pmir_mid pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pmir2 pmir_mid pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pmir3 nb pb pmir_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_pmir4 nb pb pmir_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ncas, unit feed into a cascode-sized diode on 600 kOhm
* 0.5 uA x 600 kOhm keeps 0.3 V on the unit, and tracks the core resistor
xncas_feed ncas pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncas_diode ncas ncas nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas_r1 nsrc nr1 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r4 nr3 nr4 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r5 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r6 nr5 nr6 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r7 nr6 nr7 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r8 nr7 nr8 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r9 nr8 nr9 vss sky130_fd_pr__res_high_po w=1 l=184
xncas_r10 nr9 vss vss sky130_fd_pr__res_high_po w=1 l=184

* pcas, cascode-sized diode on 600 kOhm into a unit sink
xpcas_r1 vin pr1 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r2 pr1 pr2 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r3 pr2 pr3 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r4 pr3 pr4 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r5 pr4 pr5 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r6 pr5 pr6 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r7 pr6 pr7 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r8 pr7 pr8 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r9 pr8 pr9 vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_r10 pr9 psrc vss sky130_fd_pr__res_high_po w=1 l=184
xpcas_diode pcas pcas psrc vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_sink pcas nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up, kick pulls pb into nb while trip is high
* kick is long and narrow to limit the start current, about 12 uA peak on a full 3.3 V supply
xstart_kick pb trip nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pull trip rst vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_sink trip nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_set rst pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rst holds low while vin ramps, about 100 fF
* nothing discharges rst while vin stays up, so a core knocked off later does not restart
xstart_hold rst vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* estimated wire loads
cw_nb nb vss 50f
cw_pb pb vin 50f
cw_ncas ncas vss 20f
cw_pcas pcas vin 20f
cw_deg deg vss 10f
cw_trip trip vss 5f
cw_rst rst vss 5f

.ends pumreg_bias
