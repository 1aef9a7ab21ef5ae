* supply rejection from the input pin to the output

.control
set noaskquit
set num_threads=1
op
let level = v(vout)
let op_ea_input_mv = 1000*abs(v(xdut.xloop.fb) - v(vref))
ac dec 40 100 100meg
let rejection = -db(v(vout)/v(vin))
meas ac rejection_10k find rejection at=10k
meas ac rejection_1m find rejection at=1meg
let psrr_10k_db = rejection_10k
let psrr_1m_db = rejection_1m
let ea_input_mv = op1.op_ea_input_mv

* the operating point must regulate, with the accuracy bench's 12 mV on the EA input
* (a condition on a missing vector is false, so only true branches print figures)
if abs(op1.level - 1.8) le 0.054
  if ea_input_mv le 12
    print psrr_10k_db psrr_1m_db ea_input_mv
  else
    echo "Error: the operating point is not regulated, the EA input is $&ea_input_mv mV off, so the figures are void"
  end
else
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
end
.endc
