* loop gain by Tian's method at the probe pair vprobe (+ on the forward side) and iprobe

.control
set noaskquit
set num_threads=1
op
let level = v(vout)
let op_ea_input_mv = 1000*abs(v(xdut.fb) - v(vref))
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
let ea_input_mv = op1.op_ea_input_mv

* the operating point must regulate, with the accuracy bench's 12 mV on the EA input
* (a condition on a missing vector is false, so only true branches print figures)
if abs(op1.level - 1.8) le 0.054
  if ea_input_mv le 12
    print pm_deg dc_gain_db ea_input_mv
  else
    echo "Error: the operating point is not regulated, the EA input is $&ea_input_mv mV off, so the figures are void"
  end
else
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
end
.endc
