SRE delays of stand-in drive devices with known gate timing
* Mn: n2 ramps 0 to 1.5 V over 10.02 to 10.03 us and back over 10.12 to 10.13 us.
*   10 uA needs n2 = 0.641 V: on at 10.02427 us (24.3 ns), off at 10.12573 us.
*   The gate falls from 2.0 to 1.7 V over 10 to 10.1 us: 90 % at 10.09 us, so off delay 35.7 ns.
* Mp: n1 ramps 2.8 to 1.3 V over 30.05 to 30.06 us and back over 30.25 to 30.26 us.
*   10 uA needs vin - n1 = 0.641 V, n1 = 2.159 V: on at 30.05427 us (54.3 ns), off at 30.25573 us.
*   The gate rises from 1.7 to 2.0 V over 30 to 30.2 us: 90 % at 30.18 us, so off delay 75.7 ns.
.include stand_in_pumreg.inc

.subckt stand_in_pumreg vin vss
vgate gate vss pwl(0 2.0 10u 2.0 10.1u 1.7 30u 1.7 30.2u 2.0 50u 2.0)
vn1 n1 vss pwl(0 2.8 30.05u 2.8 30.06u 1.3 30.25u 1.3 30.26u 2.8 50u 2.8)
vn2 n2 vss pwl(0 0 10.02u 0 10.03u 1.5 10.12u 1.5 10.13u 0 50u 0)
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
