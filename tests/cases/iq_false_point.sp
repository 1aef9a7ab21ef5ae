ground and SRE rest currents of a stand-in at 1.8 V whose feedback node sits 40 mV below vref, beyond the accuracy limit at fb, which must give no figure
* ground: 28 uA in 100 kOhm across 2.8 V, plus the Mp and Mb currents, which return through the gate
* source to ground; the output is held from vin, so the load does not return through ground
* level-1 devices with kp W/L = 1 mA/V2: 5 uA at 0.1 V overdrive, 3 uA at 0.0775 V, 2 uA at 0.0632 V
.include stand_in_pumreg.inc

.subckt stand_in_pumreg vin vss vref vout
rbias vin vss 100k
vhold vin vout 1.0
vgate gate vss 1.0
vn1 vin n1 0.6
vn2 n2 vss 0.5632
vn3 vin n3 0
xloop vin vss vref gate n1 n2 n3 stand_in_loop offset=-0.04
.ends

vsupply supply 0 2.8
rsupply supply vin 1
vreference vref 0 1.2
xdut vin ground vref vout stand_in_pumreg
vground ground 0 0
iload vout 0 50u
.include ../../bench/drive_probes.inc
.include ../../bench/iq.inc
.end
