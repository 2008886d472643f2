* =============================================================================
* final_stage_stress.sp  worst npn13G2 Vbc and Vce after a start time
* =============================================================================
* Reads the string lists device_collector, device_base and device_emitter and
* the vector stress_from. Sets measure_failed on any node it cannot read.

.control
let vbc_max_v = -1e9
let vce_min_v = 1e9
let vce_max_v = -1e9
let window = time gt stress_from
let device_total = $#device_collector

if device_total < 1
  echo stress: empty device list
  set measure_failed
end
if $#device_base ne device_total
  echo stress: base list length differs
  set measure_failed
end
if $#device_emitter ne device_total
  echo stress: emitter list length differs
  set measure_failed
end

let device = 1
while device <= device_total
  set collector = $device_collector[$&device]
  set base      = $device_base[$&device]
  set emitter   = $device_emitter[$&device]

  let vbc_device = 1e9
  let vce_low    = 1e9
  let vce_high   = 1e9
  let vbc_device = vecmax((v($base) - v($collector))*window - 10*(1 - window))
  let vce_low    = vecmin((v($collector) - v($emitter))*window + 10*(1 - window))
  let vce_high   = vecmax((v($collector) - v($emitter))*window - 10*(1 - window))

* a failed let leaves the 1e9 marker in place
  if vbc_device > 1e8 or vce_low > 1e8 or vce_high > 1e8
    echo stress: cannot read device $collector $base $emitter
    set measure_failed
  else
    if vbc_device > vbc_max_v
      let vbc_max_v = vbc_device
      set vbc_max_device = "$collector $base $emitter"
    end
    if vce_low < vce_min_v
      let vce_min_v = vce_low
      set vce_min_device = "$collector $base $emitter"
    end
    if vce_high > vce_max_v
      let vce_max_v = vce_high
      set vce_max_device = "$collector $base $emitter"
    end
  end
  let device = device + 1
end
.endc
.end
