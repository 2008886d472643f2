* =============================================================================
* ecl_back_fixed.sp  measurements of the ecl_back run at the bench phase
* =============================================================================

.control

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

let tck_ps  = tck_time*1e12
let data_ps = (tin_time - tck_time)*1e12
echo ck8: rising edge of ck8_p crossing ck8_n at t = $&tck_ps ps + n*125 ps at the source
echo data: E and O transitions at the ck8 rising edge + $&data_ps ps + n*125 ps at the source
let tap_delay_ps = tap_delay*1e12
let mux_delay_ps = mux_delay*1e12
echo tap_clock_delay_ps = $&tap_delay_ps
echo mux_clock_delay_ps = $&mux_delay_ps
let output = 0
while output < 6
  let entry = output + 1
  set plus = $order_plus[$&entry]
  let phase_ps = output_phase[output]*1e12
  echo output crossing of $plus at the ck8 edge + $&phase_ps ps modulo 1 UI
  let output = output + 1
end

* -----------------------------------------------------------------------------
* Setup and hold at the first latches
* -----------------------------------------------------------------------------

let setup_worst = 1e9
let hold_worst  = 1e9
set margin_clock_plus  = ckt_p
set margin_clock_minus = ckt_n
let margin_from = tck_time + 4*period
let margin_to   = tck_time + 31*period
foreach stream e_ o_
  foreach bit msb lsb
    set margin_data_plus  = {$stream}p_{$bit}
    set margin_data_minus = {$stream}n_{$bit}
    source ecl_back_margin.sp
    remcirc
    if margin_setup < setup_worst
      let setup_worst = margin_setup
    end
    if margin_hold < hold_worst
      let hold_worst = margin_hold
    end
  end
end
let setup_ps = setup_worst*1e12
let hold_ps  = hold_worst*1e12
echo setup_margin_ps = $&setup_ps
echo hold_margin_ps = $&hold_ps

* -----------------------------------------------------------------------------
* Order
* -----------------------------------------------------------------------------

echo order_errors = $&order_errors
if order_errors > 0
  set design_failed
end

* -----------------------------------------------------------------------------
* Output levels and edges
* -----------------------------------------------------------------------------
* Edges are taken only where two equal symbols stand on each side, so each
* runs between settled levels.

let rise_worst = -1
let fall_worst = -1
let output = 0
while output < 6
  let entry = output + 1
  set edge_plus  = $order_plus[$&entry]
  set edge_minus = $order_minus[$&entry]
  let edge_low  = order_low[output]
  let edge_high = order_high[output]
  let edge_start  = vector(order_samples)*0
  let edge_rising = vector(order_samples)*0
  let edge_found = 0
  let sample = 2
  while sample < order_samples - 1
    let index = output*order_samples + sample
    let before = order_expected[index - 1]
    if order_expected[index - 2] eq before and order_expected[index] ne before and order_expected[index + 1] eq order_expected[index]
      let edge_start[edge_found]  = order_time[index] - ui - 20e-12
      let edge_rising[edge_found] = order_expected[index]
      let edge_found = edge_found + 1
    end
    let sample = sample + 1
  end
  if edge_found < 2
    echo edges: fewer than two settled edges on $edge_plus
    set measure_failed
  else
    let edge_start  = edge_start[0,edge_found - 1]
    let edge_rising = edge_rising[0,edge_found - 1]
    source ecl_back_edges.sp
    remcirc
    if edge_rise_max > rise_worst
      let rise_worst = edge_rise_max
    end
    if edge_fall_max > fall_worst
      let fall_worst = edge_fall_max
    end
  end
  let output = output + 1
end
let rise_ps = rise_worst*1e12
let fall_ps = fall_worst*1e12
echo output_rise_20_80_ps = $&rise_ps
echo output_fall_20_80_ps = $&fall_ps
if rise_ps > 20 or fall_ps > 20
  echo output edge over 20 ps
  set design_failed
end

let output = 0
while output < 6
  let entry = output + 1
  set plus = $order_plus[$&entry]
  let swing_diff = order_high[output] - order_low[output]
  echo settled differential swing of $plus $&swing_diff V
  let output = output + 1
end
let from = tck_time + 8*period
let level_high = vecmax(v(q_p_main_msb)*(time gt from) - 10*(time le from))
let level_low  = vecmin(v(q_p_main_msb)*(time gt from) + 10*(time le from))
let high_below_vcc = vcc_level - level_high
let low_below_vcc  = vcc_level - level_low
echo q_p_main_msb peak high VCC - $&high_below_vcc V, peak low VCC - $&low_below_vcc V

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

let supply = 1e9
meas tran supply avg i(vcc) from=$&from to=$&stop_time
if supply > 1e8
  echo supply current not measured
  set measure_failed
end
let supply_ma = -supply*1e3
echo supply_current_ma = $&supply_ma

* -----------------------------------------------------------------------------
* Device stress
* -----------------------------------------------------------------------------

let stress_from = tck_time + 2*period
source ecl_back_stress.sp
remcirc
echo npn13G2 devices checked: $&device_total
echo vbc_max_v = $&vbc_max_v
echo vce_min_v = $&vce_min_v
echo vce_max_v = $&vce_max_v
echo worst Vbc at c b e $vbc_max_device
echo lowest Vce at c b e $vce_min_device
echo highest Vce at c b e $vce_max_device
if vbc_max_v > 0.4 or vce_min_v < 0.4 or vce_max_v > 1.4
  echo npn13G2 outside Vbc 0.4 V or Vce 0.4 to 1.4 V
  set design_failed
end

* -----------------------------------------------------------------------------
* Tail margin
* -----------------------------------------------------------------------------
* Vds over Vdsat of every tail nMOS, from the PSP vsat output, after the
* first two clock periods.

let tail_margin_min = 1e9
set tail_margin_device = none
let tail_window = time gt stress_from
foreach tail $tail_list
  let tail_vsat = 1e9
  let tail_vsat = @n.{$tail}.nsg13_hv_nmos[vsat]
  if length(tail_vsat) < 2
    echo tail margin: cannot read $tail
    set measure_failed
  else
    let tail_low = vecmin(tail_vsat*tail_window + 10*(1 - tail_window))
    if tail_low < tail_margin_min
      let tail_margin_min = tail_low
      set tail_margin_device = $tail
    end
  end
end
echo tail_margin_min_v = $&tail_margin_min
echo smallest tail margin at $tail_margin_device
if tail_margin_min < 0.05
  echo tail margin under 50 mV
  set design_failed
end
.endc
.end
