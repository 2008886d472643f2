* =============================================================================
* ecl_back_order.sp  sampled bits against the expected sequence
* =============================================================================
* Reads the string lists order_plus and order_minus (one entry per output) and
* the vectors order_time and order_expected, each holding order_samples entries
* per output, output after output. Counts sign errors and takes each output's
* settled levels from samples that follow an equal bit.

.control
let output_total = $#order_plus
let order_errors = 0
let order_high = vector(output_total)*0 - 1e9
let order_low  = vector(output_total)*0 - 1e9

if output_total < 1 or $#order_minus ne output_total
  echo order: output lists empty or of unequal length
  set measure_failed
end
if length(order_time) ne output_total*order_samples or length(order_expected) ne output_total*order_samples
  echo order: sample vectors do not match the output count
  set measure_failed
end

let output = 0
while output < output_total
  let entry = output + 1
  set plus  = $order_plus[$&entry]
  set minus = $order_minus[$&entry]
  let order_wave = 1e9
  let order_wave = v($plus) - v($minus)
  if length(order_wave) < 2
    echo order: cannot read $plus and $minus
    set measure_failed
  end
  let errors_before = order_errors
  let high_sum = 0
  let high_count = 0
  let low_sum = 0
  let low_count = 0
  let sample = 0
  while sample < order_samples
    let index = output*order_samples + sample
    let at_time = order_time[index]
    let value = 1e9
    meas tran value find order_wave at=$&at_time
    if value > 1e8
      echo order: no sample of $plus at $&at_time
      set measure_failed
    else
      let bit = value gt 0
      if bit ne order_expected[index]
        let order_errors = order_errors + 1
      end
      if sample > 0
        if order_expected[index] eq order_expected[index - 1]
          if order_expected[index] > 0.5
            let high_sum = high_sum + value
            let high_count = high_count + 1
          else
            let low_sum = low_sum + value
            let low_count = low_count + 1
          end
        end
      end
    end
    let sample = sample + 1
  end
  let output_errors = order_errors - errors_before
  echo order: $plus errors $&output_errors
  if high_count < 1 or low_count < 1
    echo order: $plus has no settled high or low sample
    set measure_failed
  else
    let order_high[output] = high_sum/high_count
    let order_low[output]  = low_sum/low_count
  end
  let output = output + 1
end
.endc
.end
