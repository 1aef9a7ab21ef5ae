SRE delays when Mn never fires: the on delay reads 1 s (1e9 ns)
.include stand_in_pumreg.inc

.subckt stand_in_pumreg vin vss
vgate gate vss pwl(0 2.0 10u 2.0 10.1u 1.7 30u 1.7 30.2u 2.0 50u 2.0)
vn1 n1 vss pwl(0 2.8 30.05u 2.8 30.06u 1.3 30.25u 1.3 30.26u 2.8 50u 2.8)
vn2 n2 vss 0
xloop vin vss vin gate n1 n2 vin stand_in_loop
.ends

vin vin 0 2.8
xdut vin 0 stand_in_pumreg
.include ../../bench/drive_probes.inc
.control
save all $mn_saves $mp_saves
tran 0.1n 50u
.endc
.include ../../bench/sre_delays.inc
.end
