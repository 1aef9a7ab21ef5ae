* worst output error over input 2.2 to 3.3 V and load 0.05 to 5 mA

* Newton gets 400 iterations a point: with 50, and in some samples with 200, it failed at one
* point, and the fallback settled at a false point (vout at -3.8 V or 2.05 V); 1000 took three
* times as long a run
.option itl2=400

.control
set noaskquit
set num_threads=1

* load in eleven steps inside three input steps
* Small load steps carry each point's solution into the next one. A sweep with the load in
* three steps landed on a false point (1.10 V at 2.2 V and 2.5 mA in one sample).
let load_from = 50u
let load_step = 0.495m
let load_points = 11
let supply_from = 2.2
let supply_step = 0.55
dc iload $&load_from 5m $&load_step vsupply $&supply_from 3.3 $&supply_step
set sweep_plot = $curplot
let error_pct = 100*abs(v(vout) - 1.8)/1.8
let err_pct = vecmax(error_pct)

* regulation at every point: a loop that holds its output keeps the EA input at its own
* offset, the same at every point to microvolts, while a false point departs from the rest
let ea_input = 1000*(v(xdut.xloop.fb) - v(vref))
let ea_input_mv = vecmax(abs(ea_input))
let ea_spread_mv = vecmax(ea_input) - vecmin(ea_input)

* the worst point again, settled in a transient from its own operating point
let index = vector(length(error_pct))
let worst_index = vecmax((error_pct ge err_pct)*index)
let worst_row = floor(worst_index/load_points)
let worst_load = load_from + load_step*(worst_index - load_points*worst_row)
let worst_supply = supply_from + supply_step*worst_row
let worst_vout = v(vout)[worst_index]
alter vsupply dc = $&worst_supply
alter iload dc = $&worst_load
tran 20n 20u
meas tran settled_vout avg v(vout) from=15u to=20u
let shift_mv = 1000*abs(settled_vout - {$sweep_plot}.worst_vout)
set settle_plot = $curplot
setplot $sweep_plot
let settle_shift_mv = {$settle_plot}.shift_mv

* A spread of 12 mV is under half of a known false point (30 mV). The EA's own offset, up to
* about 25 mV in 30 samples, moves every point alike and is part of the error.
* ngspice takes a condition on a missing vector as false, so only true branches print figures
if ea_spread_mv le 12
  if settle_shift_mv le 5
    print err_pct ea_input_mv ea_spread_mv settle_shift_mv
  else
    echo "Error: the settled transient at the worst point differs from the sweep by $&settle_shift_mv mV, so the sweep is void"
  end
else
  echo "Error: a DC point is not regulated, the EA input moves by $&ea_spread_mv mV across the sweep, so the sweep is void"
end
.endc
