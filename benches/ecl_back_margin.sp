* =============================================================================
* ecl_back_margin.sp  setup and hold of data against a capture edge
* =============================================================================
* Reads margin_data_plus, margin_data_minus, margin_clock_plus and
* margin_clock_minus and the window margin_from to margin_to. The capture edge
* is the rising crossing of the clock pair. Setup runs from the last data
* crossing to the edge and hold from the edge to the next data crossing.

.control
let margin_setup = 1e9
let margin_hold  = 1e9
let crossing_limit = 256

let clock_wave = 1e9
let data_wave = 1e9
let clock_wave = v($margin_clock_plus) - v($margin_clock_minus)
let data_wave = v($margin_data_plus) - v($margin_data_minus)
if length(clock_wave) < 2 or length(data_wave) < 2
  echo margin: cannot read the clock or data nodes
  set measure_failed
end

* clock edges
let clock_edges = vector(crossing_limit)*0
let clock_count = 0
let k = 1
let searching = 1
while searching > 0
  let at_time = 1e9
  meas tran at_time when clock_wave=0 rise=$&k td=$&margin_from
  if at_time > margin_to or k ge crossing_limit
    let searching = 0
  else
    let clock_edges[clock_count] = at_time
    let clock_count = clock_count + 1
  end
  let k = k + 1
end

* data crossings
let data_edges = vector(crossing_limit)*0
let data_count = 0
let k = 1
let searching = 1
while searching > 0
  let at_time = 1e9
  meas tran at_time when data_wave=0 cross=$&k td=$&margin_from
  if at_time > margin_to or k ge crossing_limit
    let searching = 0
  else
    let data_edges[data_count] = at_time
    let data_count = data_count + 1
  end
  let k = k + 1
end

if clock_count < 2 or data_count < 2
  echo margin: $&clock_count clock edges and $&data_count data crossings in the window
  set measure_failed
else
  let data_used = data_edges[0,data_count-1]
  let edge = 0
  while edge < clock_count
    let capture = clock_edges[edge]
    let before = data_used lt capture
    let after  = data_used gt capture
    if vecmax(before) > 0 and vecmax(after) > 0
      let setup = capture - vecmax(data_used*before - 1*(1 - before))
      let hold  = vecmin(data_used*after + 1*(1 - after)) - capture
      if setup < margin_setup
        let margin_setup = setup
      end
      if hold < margin_hold
        let margin_hold = hold
      end
    end
    let edge = edge + 1
  end
  if margin_setup > 1e8 or margin_hold > 1e8
    echo margin: no capture edge with data on both sides
    set measure_failed
  end
end
.endc
.end
