* settled-window error: 0.05 mA window before the step, 5 mA window after it

.control
set noaskquit
set num_threads=1
tran 10n 120u uic
meas tran light_max max v(vout) from=60u to=80u
meas tran light_min min v(vout) from=60u to=80u
meas tran heavy_max max v(vout) from=100u to=120u
meas tran heavy_min min v(vout) from=100u to=120u
* max(a, b) written as (a + b + |a - b|)/2, since ngspice has no two-argument max
let light_high = abs(light_max - 1.8)
let light_low = abs(light_min - 1.8)
let light_err = (light_high + light_low + abs(light_high - light_low))/2
let heavy_high = abs(heavy_max - 1.8)
let heavy_low = abs(heavy_min - 1.8)
let heavy_err = (heavy_high + heavy_low + abs(heavy_high - heavy_low))/2
let vout_err_pct = 100*(light_err + heavy_err + abs(light_err - heavy_err))/2/1.8
print vout_err_pct
.endc
