* ground current and the rest current of the SRE drive devices and the two boosts, from a settled transient
* (drive_probes.inc comes first and names the device currents)

.control
set noaskquit
set num_threads=1
save v(vout) v(vref) v(xdut.xloop.fb) i(vground) $mp_saves $mn_saves $mb_saves $mun_saves
* 20 us from the operating point, on 50 ns steps: 40 us on 10 ns steps gave the same figures
* to four digits at tt_2v8_27C in a quarter of the time, and iq runs 391 times in the sign-off
tran 50n 20u

* A meas reads a device that is missing from the netlist as zero, so the currents go through
* let first, which fails on a missing device and leaves the check below false.
let mp_wave = $mp_sum
let mn_wave = $mn_sum
let mb_wave = $mb_sum
let mun_wave = $mun_sum
let probe_points = length(mp_wave) + length(mn_wave) + length(mb_wave) + length(mun_wave)
let ea_input_wave = v(xdut.xloop.fb) - v(vref)

meas tran level avg v(vout) from=15u to=20u
meas tran ground_a avg i(vground) from=15u to=20u
meas tran mp_a avg mp_wave from=15u to=20u
meas tran mn_a avg mn_wave from=15u to=20u
meas tran mb_a avg mb_wave from=15u to=20u
meas tran mun_a avg mun_wave from=15u to=20u
meas tran ea_input avg ea_input_wave from=15u to=20u
let ground_ua = 1e6*ground_a
let mp_rest_ua = 1e6*abs(mp_a)
let mn_rest_ua = 1e6*abs(mn_a)
let mb_rest_ua = 1e6*abs(mb_a)
let mun_rest_ua = 1e6*abs(mun_a)
let ea_input_mv = 1000*abs(ea_input)

* largest of the four, with max(a, b) written as (a + b + |a - b|)/2
let drive_rest_ua = (mp_rest_ua + mn_rest_ua + abs(mp_rest_ua - mn_rest_ua))/2
let boost_rest_ua = (mb_rest_ua + mun_rest_ua + abs(mb_rest_ua - mun_rest_ua))/2
let sre_rest_ua = (drive_rest_ua + boost_rest_ua + abs(drive_rest_ua - boost_rest_ua))/2

* the settled state must regulate: 36 mV on the EA input is the 3 % accuracy limit at fb,
* beyond the EA's own offset (up to about 25 mV in 30 samples)
* (a condition on a missing vector is false, so only true branches print figures)
if probe_points eq 4*length(time)
  if abs(level - 1.8) le 0.054
    if ea_input_mv le 36
      print ground_ua mp_rest_ua mn_rest_ua mb_rest_ua mun_rest_ua sre_rest_ua ea_input_mv
    else
      echo "Error: the settled state is not regulated, the EA input is $&ea_input_mv mV off, so the figures are void"
    end
  else
    echo "Error: the output is not regulated near 1.8 V, so the figures are void"
  end
else
  echo "Error: a drive device that the bench reads is missing, so the figures are void"
end
.endc
