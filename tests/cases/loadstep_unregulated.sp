load-step measures of an output that stays near 0 V, which must give no figure
vvout vout 0 pwl(0 0.02 10u 0.02 10.05u 0.01 11u 0.02 50u 0.02)
.include ../../bench/loadstep.inc
.end
