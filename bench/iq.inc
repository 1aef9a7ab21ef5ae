* ground current and the rest current of the SRE drive devices, from a settled transient

.control
set noaskquit
save v(vout) i(vground) @m.xdut.xloop.xdriver.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloop.xdriver.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 40u
meas tran level avg v(vout) from=30u to=40u
meas tran ground_a avg i(vground) from=30u to=40u
meas tran mp_a avg @m.xdut.xloop.xdriver.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] from=30u to=40u
meas tran mn_a avg @m.xdut.xloop.xdriver.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] from=30u to=40u
let ground_ua = 1e6*ground_a
let mp_rest_ua = 1e6*abs(mp_a)
let mn_rest_ua = 1e6*abs(mn_a)
* max(a, b) written as (a + b + |a - b|)/2, since ngspice has no two-argument max
let sre_rest_ua = (mp_rest_ua + mn_rest_ua + abs(mp_rest_ua - mn_rest_ua))/2
if abs(level - 1.8) gt 0.054
  echo "Error: the output is not regulated near 1.8 V, so the figures are void"
else
  print ground_ua mp_rest_ua mn_rest_ua sre_rest_ua
end
.endc
