supply rejection of a high pass at 100 kHz: 20.04 dB at 10 kHz, 0.043 dB at 1 MHz
vsupply vin 0 dc 2.8 ac 1
cseries vin vout 1.59155n
rshunt vout bias 1k
vbias bias 0 1.8
.include stand_in_feedback.inc
vreference vref 0 1.2
xdut vref stand_in_regulator
.include ../../bench/psrr.inc
.end
