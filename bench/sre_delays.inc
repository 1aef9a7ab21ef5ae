* SRE delays in the load step: Mn on the load rise at 10 us, Mp on the load fall at 30 us
* A drive device counts as on above 10 uA. The on delay runs from the load edge, the off
* delay from the gate reaching 90 % of its swing. A device that never fires reads an on
* delay of 1 s and a negative off delay. drive_probes.inc names the device currents.

.control
set noaskquit
set num_threads=1
let mn_id = abs($mn_sum)
let mp_id = abs($mp_sum)
meas tran gate_light avg v(xdut.gate) from=8u to=10u
meas tran gate_heavy avg v(xdut.gate) from=28u to=30u
let swing = abs(gate_heavy - gate_light)
let rise_window = (time gt 10u) and (time lt 30u)
let fall_window = (time gt 30u) and (time lt 50u)

* first and last sample in each window where the condition holds
let gate_down = rise_window and (abs(v(xdut.gate) - gate_light) ge 0.9*swing)
let gate_up = fall_window and (abs(v(xdut.gate) - gate_heavy) ge 0.9*swing)
let mn_on = rise_window and (mn_id gt 10u)
let mp_on = fall_window and (mp_id gt 10u)
let gate_down_at = vecmin(gate_down*time + (1 - gate_down))
let gate_up_at = vecmin(gate_up*time + (1 - gate_up))
let mn_first = vecmin(mn_on*time + (1 - mn_on))
let mp_first = vecmin(mp_on*time + (1 - mp_on))
let mn_last = vecmax(mn_on*time)
let mp_last = vecmax(mp_on*time)

let sre_n_on_ns = 1e9*(mn_first - 10u)
let sre_n_off_ns = 1e9*(mn_last - gate_down_at)
let sre_p_on_ns = 1e9*(mp_first - 30u)
let sre_p_off_ns = 1e9*(mp_last - gate_up_at)
print sre_n_on_ns sre_n_off_ns sre_p_on_ns sre_p_off_ns
.endc
