* =============================================================================
* final_stage_edges.sp  20-80% edge times of a differential output
* =============================================================================
* Reads edge_plus and edge_minus, the vectors edge_start (search start of each
* edge) and edge_rising (1 rising, 0 falling), and the settled levels
* edge_low and edge_high. Each edge must run between settled levels.

.control
let edge_rise_max = -1
let edge_fall_max = -1
let edge_total = length(edge_start)
let level_20 = edge_low + 0.2*(edge_high - edge_low)
let level_80 = edge_low + 0.8*(edge_high - edge_low)

if edge_high - edge_low < 0.1
  echo edges: output levels $&edge_low $&edge_high too close
  set measure_failed
end
if length(edge_rising) ne edge_total
  echo edges: start and sense lengths differ
  set measure_failed
end

let edge_wave = 1e9
let edge_wave = v($edge_plus) - v($edge_minus)
if length(edge_wave) < 2
  echo edges: cannot read $edge_plus and $edge_minus
  set measure_failed
end

let edge = 0
while edge < edge_total
  let from = edge_start[edge]
  let edge_time = 1e9
  if edge_rising[edge] > 0.5
    meas tran edge_time trig edge_wave val=$&level_20 td=$&from rise=1 targ edge_wave val=$&level_80 td=$&from rise=1
  else
    meas tran edge_time trig edge_wave val=$&level_80 td=$&from fall=1 targ edge_wave val=$&level_20 td=$&from fall=1
  end

* an edge longer than one UI is a pairing fault, not an edge
  if edge_time > 62.5e-12 or edge_time le 0
    echo edges: edge $&edge from $&from not measured
    set measure_failed
  else
    if edge_rising[edge] > 0.5
      if edge_time > edge_rise_max
        let edge_rise_max = edge_time
      end
    else
      if edge_time > edge_fall_max
        let edge_fall_max = edge_time
      end
    end
  end
  let edge = edge + 1
end

if edge_rise_max < 0 or edge_fall_max < 0
  echo edges: no rising or no falling edge measured
  set measure_failed
end
.endc
.end
