* worst output error at the ends and middle of input 2.2 to 3.3 V and load 0.05 to 5 mA

.control
set noaskquit
dc vsupply 2.2 3.3 0.55 iload 50u 5m 2.475m
let error_pct = 100*abs(v(vout) - 1.8)/1.8
let err_pct = vecmax(error_pct)
print err_pct
.endc
