Tian probe on the two-pole loop with its sign flipped (positive feedback at DC), which must not pass
* T(s) = g1 r1 a2 rin/(rin+rout) / ((1 + s r1 c1)(1 + s (rin||rout) cin))
* = -500 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz)): phase 65.65 deg at 455 kHz, read as a margin of -114.35 deg
g1 0 n1 loop_forward 0 1m
r1 n1 0 1meg
c1 n1 0 159.155p
e2 e 0 n1 0 1
rout e loop_back 10k
vprobe loop_forward loop_back dc 0 ac 0
iprobe 0 loop_back dc 0 ac 0
rin loop_forward 0 10k
cin loop_forward 0 31.831p
* the regulated output and the feedback node that the measure checks before it reports
vvout vout 0 1.8
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_feedback
.include ../../bench/tian.inc
.end
