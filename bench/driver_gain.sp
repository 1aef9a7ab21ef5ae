pumreg_driver closed-loop bandwidth into the pass gate at 0.05 mA
.include ../spice/pumreg_bias.spice
.include ../spice/pumreg_pass.spice
.include ../spice/pumreg_driver.spice

vsupply vin 0 {vdd}
xbias vin 0 nb pb ncas pcas pumreg_bias

* output held at 1.8 V, so the pass device only loads the gate and feeds isense
voutput vout 0 1.8
xpass vin out vout isense pumreg_pass

* fb at vref, as when regulating, so the soft start has released
vreference vref 0 1.2

* A slow loop sets the driver input so that the pass device carries 50 uA. The pass current's
* excess over 50 uA flows into hold, whose 1 GOhm makes the loop gain, and 1 F grounds hold
* across the whole sweep.
fhold 0 hold voutput 1
ihold hold 0 50u
rhold hold reference 1g
vlevel reference 0 {vdd - 1.4}
chold hold 0 1
vstimulus in hold dc 0 ac 1

* the driver's feedback pin on out, as in the top level
xdut vin 0 vout in out out isense psense vref vref nb pb pumreg_driver

.control
set noaskquit
set num_threads=1
op
let pass_ua = 1e6*i(voutput)
let shift_v = v(out) - v(in)
ac dec 40 100 1g
let gain = db(v(out))
meas ac dc_gain_db find gain at=1k
meas ac bandwidth_hz when gain=-3 fall=1
let peak_db = vecmax(gain)
if abs(op1.pass_ua - 50) gt 1
  echo "Error: the pass device carries $&op1.pass_ua uA, not 50 uA, so the figures are void"
else
  print bandwidth_hz dc_gain_db peak_db
  echo "pass_ua = $&op1.pass_ua"
  echo "shift_v = $&op1.shift_v"
end
.endc
.end
