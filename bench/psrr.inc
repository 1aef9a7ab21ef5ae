* supply rejection from the input pin to the output

.control
set noaskquit
op
let level = v(vout)
ac dec 40 100 100meg
let rejection = -db(v(vout)/v(vin))
meas ac rejection_10k find rejection at=10k
meas ac rejection_1m find rejection at=1meg
let psrr_10k_db = rejection_10k
let psrr_1m_db = rejection_1m
if abs(op1.level - 1.8) gt 0.054
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
else
  print psrr_10k_db psrr_1m_db
end
.endc
