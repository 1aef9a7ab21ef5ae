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
xea vin vss vref fb vout ea_out psense nb pb ncas pcas pumreg_ea
xdriver vin vss vout driver_in gate gate_sense isense psense fb vref nb pb pumreg_driver
xpass vin gate vout isense pumreg_pass
xdivider vout fb vss pumreg_divider

* output decoupling, 500 pF
xcout vout vss pumreg_cout

.ends pumreg_loop
