* output shift from 2.5 V down to 2.1 V input

* Newton gets 200 iterations a point, as in the accuracy bench
.option itl2=200

.control
set noaskquit
set num_threads=1
dc vsupply 2.5 2.1 -0.4
let shift_mv = 1000*abs(v(vout)[1] - v(vout)[0])
let level = v(vout)[0]

* regulation at both points, with the accuracy bench's 12 mV on the EA input
* (a condition on a missing vector is false, so only true branches print figures)
let ea_input_mv = vecmax(1000*abs(v(xdut.xloop.fb) - v(vref)))
if abs(level - 1.8) le 0.054
  if ea_input_mv le 12
    print shift_mv ea_input_mv
  else
    echo "Error: a DC point is not regulated, the EA input is $&ea_input_mv mV off, so the figures are void"
  end
else
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
end
.endc
