* loop gain by Tian's method at the probe pair vprobe (+ on the forward side) and iprobe

.control
set noaskquit
op
let level = v(vout)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* voltage return ratio tv, current return ratio -(1 + x)/x, Middlebrook's combination
* (tv ti - 1)/(tv + ti + 2) multiplied through by x, so a forward side that draws
* no current (x = 0) gives tv instead of a division by zero
let tv = -ac1.v(loop_back)/ac1.v(loop_forward)
let x = ac2.i(vprobe)
let loop_gain = (tv*(1 + x) + x)/(1 - x - tv*x)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
settype decibel loop_db
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
* cph can start a turn high where nested loops flip the low-frequency sign, so a phase
* above zero is brought down by whole turns; a lag beyond a turn is left as it is
let phase_lag = phase_at_ugf - 360*((phase_at_ugf gt 0) + (phase_at_ugf gt 360))
let pm_deg = 180 + phase_lag
let dc_gain_db = loop_db[0]
if abs(op1.level - 1.8) gt 0.054
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
else
  print pm_deg dc_gain_db
end
.endc
