* pumreg top level, for the testbenches

.include pumreg_bias.spice
.include pumreg_ea.spice
.include pumreg_driver.spice
.include pumreg_pass.spice
.include pumreg_divider.spice
.include pumreg_cout.spice

.subckt pumreg vin vss vref vout
xloop vin vss vref vout ea_out ea_out gate gate pumreg_loop
.ends pumreg

* The two loop nodes are ports so that the stability benches can break
* the main loop at the driver input and the driver's loop at its feedback pin.
.subckt pumreg_loop vin vss vref vout ea_out driver_in gate gate_sense
xbias vin vss nb pb ncas pcas pumreg_bias
xea vin vss vref fb ea_out comp nb pb ncas pcas pumreg_ea
xdriver vin vss driver_in gate gate_sense isense fb vref nb pb pumreg_driver
xpass vin gate vout isense pumreg_pass
xdivider vout fb vss pumreg_divider

* compensation, Cc from vout into the EA's cascode source (5.5 pF)
* Cc's current reaches ea_out through that cascode, while ea_out itself only sees
* capacitance to vin, so it follows the supply and the gate with it
xcc1 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ea_out to vin, 16 pF behind 11 kOhm
* The capacitor damps the minor loop through Cc, the driver and the pass device, and
* the resistor gives back the phase that it costs at 0.05 mA load
xrdamp ea_out damp vss sky130_fd_pr__res_high_po w=1 l=33
xcdamp1 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp2 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp3 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp4 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp5 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp6 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp7 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp8 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp9 damp vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output decoupling, 500 pF
xcout vout vss pumreg_cout

.ends pumreg_loop
