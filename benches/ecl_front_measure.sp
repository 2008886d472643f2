* =============================================================================
* ecl_front_measure.sp  crossing margins, symbol order and npn stress
* =============================================================================
* A failed meas keeps its old value, so every reading starts from a sentinel
* and each one that stays there adds one to measure_failures.

.control

* =============================================================================
* task 1, setup and hold of data crossings around one clock edge
* =============================================================================
* margin_sides 1 prints setup only, 2 hold only, 3 both. A selector input is
* checked for setup at the edge that selects it and for hold at the edge that
* releases it, so it takes two calls.
if measure_task = 1
  let margin_worst_setup = 1
  let margin_worst_hold = 1
  let margin_edges_used = 0

  * clock edges inside the window
  let margin_clock_wave = 0
  let margin_clock_wave = v({$margin_clock[1]}) - v({$margin_clock[2]})
  if length(margin_clock_wave) < 2
    echo "ERROR: $margin_label clock $margin_clock not found"
    let measure_failures = measure_failures + 1
  end
  let margin_edge_times = vector(400)
  let margin_edge_count = 0
  let k = 1
  while length(margin_clock_wave) > 1
    let margin_time = -1
    if margin_rising
      meas tran margin_time when margin_clock_wave=0 rise=$&k
    else
      meas tran margin_time when margin_clock_wave=0 fall=$&k
    end
    if margin_time < 0
      break
    end
    if k > 399
      echo "ERROR: $margin_label clock has too many edges"
      let measure_failures = measure_failures + 1
      break
    end
    if margin_time > window_start
      if margin_time < window_stop
        let margin_edge_times[margin_edge_count] = margin_time
        let margin_edge_count = margin_edge_count + 1
      end
    end
    let k = k + 1
  end
  if margin_edge_count < 1
    echo "ERROR: $margin_label has no clock edge in the window"
    let measure_failures = measure_failures + 1
  end

  * each data pair against every edge
  let i = 1
  while i < $#margin_data
    set margin_pos = $margin_data[$&i]
    let i = i + 1
    set margin_neg = $margin_data[$&i]
    let i = i + 1
    let margin_data_wave = 0
    let margin_data_wave = v({$margin_pos}) - v({$margin_neg})
    if length(margin_data_wave) < 2
      echo "ERROR: $margin_label data $margin_pos $margin_neg not found"
      let measure_failures = measure_failures + 1
    end
    let margin_cross_times = vector(400)
    let margin_cross_count = 0
    let k = 1
    while length(margin_data_wave) > 1
      let margin_time = -1
      meas tran margin_time when margin_data_wave=0 cross=$&k
      if margin_time < 0
        break
      end
      if k > 399
        echo "ERROR: $margin_label data $margin_pos has too many crossings"
        let measure_failures = measure_failures + 1
        break
      end
      let margin_cross_times[margin_cross_count] = margin_time
      let margin_cross_count = margin_cross_count + 1
      let k = k + 1
    end
    if margin_cross_count < 2
      echo "ERROR: $margin_label data $margin_pos $margin_neg never switches"
      let measure_failures = measure_failures + 1
    end
    let e = 0
    while e < margin_edge_count*(margin_cross_count > 1)
      let margin_edge = margin_edge_times[e]
      let margin_before = -1
      let margin_after = -1
      let c = 0
      while c < margin_cross_count
        if margin_cross_times[c] <= margin_edge
          let margin_before = margin_cross_times[c]
        end
        if margin_cross_times[c] > margin_edge
          if margin_after < 0
            let margin_after = margin_cross_times[c]
          end
        end
        let c = c + 1
      end
      * an edge with no crossing on one side bounds nothing on that side
      if margin_before >= 0
        if margin_after >= 0
          let margin_edges_used = margin_edges_used + 1
          if margin_edge - margin_before < margin_worst_setup
            let margin_worst_setup = margin_edge - margin_before
          end
          if margin_after - margin_edge < margin_worst_hold
            let margin_worst_hold = margin_after - margin_edge
          end
        end
      end
      let e = e + 1
    end
  end
  if margin_edges_used < 1
    echo "ERROR: $margin_label has no edge with data crossings on both sides"
    let measure_failures = measure_failures + 1
  end
  let margin_setup_ps = margin_worst_setup*1e12
  let margin_hold_ps = margin_worst_hold*1e12
  if margin_edges_used < 1
    echo "{$margin_label}_margin_ps = failed"
  else
    if margin_sides <> 2
      echo "{$margin_label}_setup_ps = $&margin_setup_ps"
    end
    if margin_sides <> 1
      echo "{$margin_label}_hold_ps = $&margin_hold_ps"
    end
  end
end

* =============================================================================
* task 2, sampled symbols against the expected line order
* =============================================================================
* Stream slot k carries symbol 2k + parity, which line (symbol mod 8) sent as
* its bit number (symbol / 8). Slot 0 starts near order_first, and the slot
* phase comes from the stream's own crossings.
if measure_task = 2
  let order_errors = 0
  let order_complete = 1
  let i = 1
  while i < $#order_streams
    set order_pos = $order_streams[$&i]
    let i = i + 1
    set order_neg = $order_streams[$&i]
    let i = i + 1
    set order_parity = $order_streams[$&i]
    let i = i + 1
    let order_wave = 0
    let order_wave = v({$order_pos}) - v({$order_neg})
    let order_ready = 1
    if length(order_wave) < 2
      echo "ERROR: order stream $order_pos $order_neg not found"
      let measure_failures = measure_failures + 1
      let order_ready = 0
    end

    * slot phase from all crossings after the first slot
    let order_offset_sum = 0
    let order_crossings = 0
    let order_offset_low = 1
    let order_offset_high = -1
    let k = 1
    while order_ready
      let order_time = -1
      meas tran order_time when order_wave=0 cross=$&k
      if order_time < 0
        break
      end
      if order_time > order_first - order_slot/2
        let order_offset = order_time - order_first + order_slot/2
        let order_offset = order_offset - order_slot*floor(order_offset/order_slot) - order_slot/2
        let order_offset_sum = order_offset_sum + order_offset
        let order_crossings = order_crossings + 1
        if order_offset < order_offset_low
          let order_offset_low = order_offset
        end
        if order_offset > order_offset_high
          let order_offset_high = order_offset
        end
      end
      let k = k + 1
    end
    if order_crossings < 2
      if order_ready
        echo "ERROR: order stream $order_pos $order_neg never switches"
        let measure_failures = measure_failures + 1
      end
      let order_ready = 0
      let order_crossings = 1
    end
    let order_phase = order_offset_sum/order_crossings
    let order_early_ps = order_first + order_offset_low
    let order_early_ps = (order_early_ps - order_slot*floor(order_early_ps/order_slot))*1e12
    let order_late_ps = order_first + order_offset_high
    let order_late_ps = (order_late_ps - order_slot*floor(order_late_ps/order_slot))*1e12
    if order_ready
      echo "{$order_pos}_transition_mod_slot_ps = $&order_early_ps to $&order_late_ps"
    end

    * sample each slot at its centre
    let order_stream_errors = 0
    let s = 0
    while s < order_symbols*order_ready
      let order_sample_time = order_first + order_phase + order_slot*(s + 0.5)
      let order_sample = -99
      meas tran order_sample find order_wave at=$&order_sample_time
      if order_sample < -98
        echo "ERROR: order stream $order_pos has no sample at $&order_sample_time"
        let measure_failures = measure_failures + 1
        let order_ready = 0
        break
      end
      let order_symbol = 2*s + $order_parity
      let order_line = order_symbol - 8*floor(order_symbol/8)
      let order_bit = floor(order_symbol/8)
      let order_bit = order_bit - 16*floor(order_bit/16)
      let order_expected = order_pattern[16*order_line + order_bit]
      * a sample under 50 mV is counted as wrong, it is no decision
      if abs(order_sample) < 0.05
        let order_stream_errors = order_stream_errors + 1
      else
        if abs((order_sample > 0) - (order_expected > 0.5)) > 0.5
          let order_stream_errors = order_stream_errors + 1
        end
      end
      let s = s + 1
    end
    if order_ready
      echo "{$order_pos}_order_errors = $&order_stream_errors"
    else
      let order_complete = 0
    end
    let order_errors = order_errors + order_stream_errors
  end
  if order_complete
    echo "order_errors = $&order_errors"
  else
    echo "order_errors = failed"
  end
end

* =============================================================================
* task 3, worst npn13G2 terminal voltages over the whole run
* =============================================================================
if measure_task = 3
  let vbc_max_v = -10
  let vce_min_v = 10
  let vce_max_v = -10
  let stress_devices = 0
  set vbc_worst = none
  set vce_low_worst = none
  set vce_high_worst = none
  let i = 1
  while i < $#npn_terminals
    set stress_collector = $npn_terminals[$&i]
    let i = i + 1
    set stress_base = $npn_terminals[$&i]
    let i = i + 1
    set stress_emitter = $npn_terminals[$&i]
    let i = i + 1
    let stress_vbc = 0
    let stress_vbc = v({$stress_base}) - v({$stress_collector})
    let stress_vce = 0
    let stress_vce = v({$stress_collector}) - v({$stress_emitter})
    let stress_ready = (length(stress_vbc) gt 1)*(length(stress_vce) gt 1)
    if stress_ready < 1
      echo "ERROR: npn terminals $stress_collector $stress_base $stress_emitter not found"
      let measure_failures = measure_failures + 1
    end
    if stress_ready
      let stress_devices = stress_devices + 1
      if vecmax(stress_vbc) > vbc_max_v
        let vbc_max_v = vecmax(stress_vbc)
        set vbc_worst = "$stress_collector $stress_base $stress_emitter"
      end
      if vecmin(stress_vce) < vce_min_v
        let vce_min_v = vecmin(stress_vce)
        set vce_low_worst = "$stress_collector $stress_base $stress_emitter"
      end
      if vecmax(stress_vce) > vce_max_v
        let vce_max_v = vecmax(stress_vce)
        set vce_high_worst = "$stress_collector $stress_base $stress_emitter"
      end
    end
  end
  if stress_devices < 1
    echo "ERROR: no npn13G2 terminals measured"
    let measure_failures = measure_failures + 1
  end
  echo "npn_devices = $&stress_devices"
  if stress_devices < 1
    echo "npn_stress = failed"
  else
    echo "vbc_max_v = $&vbc_max_v at $vbc_worst"
    echo "vce_min_v = $&vce_min_v at $vce_low_worst"
    echo "vce_max_v = $&vce_max_v at $vce_high_worst"
  end
end


* =============================================================================
* task 4, smallest tail margin over the run
* =============================================================================
* Vds over Vdsat of each tail nMOS in tail_list, from the PSP vsat output,
* after the first 0.3 ns.
if measure_task = 4
  let tail_margin_min = 10
  set tail_margin_device = none
  let tail_window = time gt 0.3n
  foreach tail $tail_list
    let tail_vsat = 0
    let tail_vsat = @n.{$tail}.nsg13_hv_nmos[vsat]
    if length(tail_vsat) < 2
      echo "ERROR: tail $tail not found"
      let measure_failures = measure_failures + 1
    else
      let tail_low = vecmin(tail_vsat*tail_window + 10*(1 - tail_window))
      if tail_low < tail_margin_min
        let tail_margin_min = tail_low
        set tail_margin_device = $tail
      end
    end
  end
  echo "tail_margin_min_v = $&tail_margin_min at $tail_margin_device"
end

.endc
