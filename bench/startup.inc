* settling into 3 % of 1.8 V after a 10 us supply ramp from zero, and the peak on the way

.control
set noaskquit
set num_threads=1
tran 10n 60u uic
let outside = abs(v(vout) - 1.8) gt 0.054
let settle_us = 1e6*vecmax(outside*time)
meas tran vout_peak_v max v(vout)
print settle_us
.endc
