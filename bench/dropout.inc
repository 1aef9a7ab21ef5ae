* output shift from 2.5 V down to 2.1 V input

.control
set noaskquit
dc vsupply 2.5 2.1 -0.4
let shift_mv = 1000*abs(v(vout)[1] - v(vout)[0])
let level = v(vout)[0]
if abs(level - 1.8) gt 0.054
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
else
  print shift_mv
end
.endc
