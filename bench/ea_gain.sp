pumreg_ea open-loop gain into the driver's input load
.include ../spice/pumreg_ea.spice

vsupply vin 0 {vdd}

* unit bias currents into diodes sized as in pumreg_bias
ibias_nb vin nb 0.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_pb pb 0 0.5u
xpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias_ncas vin ncas 0.5u
xncas ncas ncas ncas_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rncas ncas_source 0 600k
ibias_pcas pcas 0 0.5u
xpcas pcas pcas pcas_source vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpcas vin pcas_source 600k

* the driver's sense diode at 0.05 mA load, which leaves the damping triode nearly off
ibias_psense psense 0 0.5u
xpsense psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* vout stiff at 1.8 V, so Cc_n and Cc_p load comp and fold_out to ground
voutput vout 0 1.8

* fb carries the signal. vref closes a DC loop that holds out at vin / 2, and its
* 1 F capacitor grounds it for every frequency of the sweep.
vfeedback fb 0 dc 1.2 ac 1
ehold hold 0 vol='1.2 + v(out) - v(vin) / 2'
rhold hold vref 1g
chold vref 0 1

* driver input and wiring on ea_out
cload out 0 1.5p

xdut vin 0 vref fb vout out psense nb pb ncas pcas pumreg_ea

.control
set noaskquit
set num_threads=1
op
let level = v(out) - v(vin) / 2
ac dec 20 1 1g
let gain = db(v(out))
meas ac dc_gain_db find gain at=10
meas ac ugf_hz when gain=0 fall=1
if abs(op1.level) gt 0.05
  echo "Error: the DC loop did not hold out at vin / 2, so the figures are void"
else
  print dc_gain_db ugf_hz
end
.endc
.end
