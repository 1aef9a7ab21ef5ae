* load step 0.05 to 5 mA at 10 us and back at 30 us, 100 ns edges

iload vout 0 pwl(0 50u 10u 50u 10.1u 5m 30u 5m 30.1u 50u)

.control
set noaskquit
set num_threads=1
tran 2n 50u

* levels before each step and at the end
meas tran before_up avg v(vout) from=8u to=10u
meas tran before_down avg v(vout) from=28u to=30u
meas tran after_down avg v(vout) from=48u to=50u
meas tran up_min min v(vout) from=10u to=30u
meas tran up_max max v(vout) from=10u to=30u
meas tran down_min min v(vout) from=30u to=50u
meas tran down_max max v(vout) from=30u to=50u

* largest departure from the level before each step
* max(a, b) written as (a + b + |a - b|)/2, since ngspice has no two-argument max
let up_low = before_up - up_min
let up_high = up_max - before_up
let up_dev = (up_low + up_high + abs(up_low - up_high))/2
let down_low = before_down - down_min
let down_high = down_max - before_down
let down_dev = (down_low + down_high + abs(down_low - down_high))/2
let excursion_mv = 1000*(up_dev + down_dev + abs(up_dev - down_dev))/2
let up_dip_mv = 1000*up_dev
let release_peak_v = down_max

* recovery: last time outside 1 % of the level that each step settles to
let band = 0.018
let up_out = (abs(v(vout) - before_down) gt band) and (time gt 10u) and (time lt 30u)
let down_out = (abs(v(vout) - after_down) gt band) and (time gt 30u) and (time lt 50u)
let up_last = vecmax(up_out*time)
let down_last = vecmax(down_out*time)
let up_recovery = (up_last - 10u + abs(up_last - 10u))/2
let down_recovery = (down_last - 30u + abs(down_last - 30u))/2
let recovery_us = 1e6*(up_recovery + down_recovery + abs(up_recovery - down_recovery))/2
* A regulator that is off gives small steps too, so check the level first. ngspice takes
* a condition on a missing vector as false, so only the true branch may print figures.
if abs(before_up - 1.8) le 0.054
  print excursion_mv up_dip_mv release_peak_v recovery_us
else
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
end
.endc
