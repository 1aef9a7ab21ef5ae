* worst output error over input 2.2 to 3.3 V and load 0.05 to 5 mA

* Newton gets 50 iterations a point. It solves no point of the sweep from its neighbour at any
* count (gmin stepping solves each), so 400 only spent time: an accuracy run took about 140 s
* at ss_2v2_0C with the driver extracted, and 50 s with the same figures at 50. A point that
* the fallback leaves on a false point is solved again below.
.option itl2=50

.control
set noaskquit
set num_threads=1

* load in eleven steps inside three input steps
* On the regulator Newton seldom solves a point from the one before it, even in 1 uA steps, and
* ngspice then solves the point afresh by gmin stepping, which can land on a false point.
let load_from = 50u
let load_step = 0.495m
let load_points = 11
let supply_from = 2.2
let supply_step = 0.55
dc iload $&load_from 5m $&load_step vsupply $&supply_from 3.3 $&supply_step
set sweep_plot = $curplot
let vout_point = v(vout)
let points = length(vout_point)
let index = vector(points)

* regulation at every point: a loop that holds its output keeps the EA input at its own
* offset, the same at every point to within half a millivolt, while a false point departs from
* the rest
let ea_input = 1000*(v(xdut.xloop.fb) - v(vref))

* the EA input that most points share, and the points more than half the allowed spread from it
let sharing = 0*index
let point = 0
while point < points
  let sharing[point] = mean(abs(ea_input - ea_input[point]) le 6)
  let point = point + 1
end
let usual_index = vecmax((sharing ge vecmax(sharing))*index)
let usual_ea = ea_input[usual_index]
let stray = abs(ea_input - usual_ea) gt 6
let strays = mean(stray)*points

* stray points solved again
* A stray point is solved again as a transient that starts at the nearest regulated point of
* its row and ramps the load to the stray point's in 1 us, so it follows the regulated branch.
* The ramp leaves a 1 mV dip that recovers with a time constant near 5 us, so the point is read
* 45 us to 50 us after the ramp. More than three stray points are a sweep that departs as a
* whole, and are left for the spread check.
let resolved = 0*index
let resolve_drift_mv = 0*index
if strays lt 3.5
  let point = 0
  while point < points
    if stray[point]
      let row = floor(point/load_points)
      let column = point - load_points*row
      let neighbour = -1
      let distance = 1
      while distance < load_points
        if neighbour lt 0
          if column - distance ge 0
            if stray[point - distance] eq 0
              let neighbour = point - distance
            end
          end
        end
        if neighbour lt 0
          if column + distance lt load_points
            if stray[point + distance] eq 0
              let neighbour = point + distance
            end
          end
        end
        let distance = distance + 1
      end

      if neighbour ge 0
        let resolve_supply = supply_from + supply_step*row
        let resolve_load = load_from + load_step*column
        let start_load = load_from + load_step*(neighbour - load_points*row)
        alter vsupply dc = $&resolve_supply
        alter iload dc = $&start_load
        alter @iload[pwl] = [ 0 $&start_load 1u $&start_load 2u $&resolve_load ]
        tran 20n 52u
        set resolve_plot = $curplot

        * window averages on an even time grid, since meas would print each as a figure
        linearize v(vout) v(xdut.xloop.fb) v(vref)
        set even_plot = $curplot
        let last_window = time ge 47u
        let earlier_window = (time ge 37u)*(time le 42u)
        let resolved_vout = mean(v(vout)*last_window)/mean(last_window)
        let earlier_vout = mean(v(vout)*earlier_window)/mean(earlier_window)
        let resolved_ea = 1000*mean((v(xdut.xloop.fb) - v(vref))*last_window)/mean(last_window)
        let drift_mv = 1000*abs(resolved_vout - earlier_vout)
        setplot $sweep_plot
        let vout_point[point] = {$even_plot}.resolved_vout
        let ea_input[point] = {$even_plot}.resolved_ea
        let resolve_drift_mv[point] = {$even_plot}.drift_mv
        let resolved[point] = 1
        destroy $even_plot $resolve_plot
        echo "Note: the point at $&resolve_supply V and $&resolve_load A solved again from $&start_load A"
      end
    end
    let point = point + 1
  end
end

let error_pct = 100*abs(vout_point - 1.8)/1.8
let err_pct = vecmax(error_pct)
let ea_input_mv = vecmax(abs(ea_input))
let ea_spread_mv = vecmax(ea_input) - vecmin(ea_input)

* the worst point again, settled in a transient from its own operating point
* A point solved again is already a transient from its neighbour, and its own operating point
* may be the false one. For it, the shift is how far vout moved between the last two windows,
* and every point solved again is held to that as well.
let worst_index = vecmax((error_pct ge err_pct)*index)
let worst_row = floor(worst_index/load_points)
let worst_load = load_from + load_step*(worst_index - load_points*worst_row)
let worst_supply = supply_from + supply_step*worst_row
let worst_vout = vout_point[worst_index]
if resolved[worst_index]
  let settle_shift_mv = resolve_drift_mv[worst_index]
else
  alter vsupply dc = $&worst_supply
  alter iload dc = $&worst_load
  alter @iload[pwl] = [ 0 $&worst_load 20u $&worst_load ]
  tran 20n 20u
  meas tran settled_vout avg v(vout) from=15u to=20u
  let shift_mv = 1000*abs(settled_vout - {$sweep_plot}.worst_vout)
  set settle_plot = $curplot
  setplot $sweep_plot
  let settle_shift_mv = {$settle_plot}.shift_mv
end
if vecmax(resolve_drift_mv) gt settle_shift_mv
  let settle_shift_mv = vecmax(resolve_drift_mv)
end

* A spread of 12 mV is under half of a known false point (30 mV). The EA's own offset, up to
* about 25 mV in 30 samples, moves every point alike and is part of the error.
* ngspice takes a condition on a missing vector as false, so only true branches print figures
if ea_spread_mv le 12
  if settle_shift_mv le 5
    print err_pct ea_input_mv ea_spread_mv settle_shift_mv
  else
    echo "Error: the settled transient at the worst point, or at a point solved again, moves by $&settle_shift_mv mV, so the sweep is void"
  end
else
  echo "Error: a DC point is not regulated, the EA input moves by $&ea_spread_mv mV across the sweep, so the sweep is void"
end
.endc
