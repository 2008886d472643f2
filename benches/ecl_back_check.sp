* =============================================================================
* ecl_back_check.sp  known-answer tests of the ecl_back measurements
* =============================================================================

* -----------------------------------------------------------------------------
* Known waveforms
* -----------------------------------------------------------------------------

* devices: c b e nodes with a known worst Vbc and Vce after 1 ns
VC1   c1  0  PWL(0 3 1n 2.0 2n 2.0)
VB1   b1  0  PWL(0 0 1n 2.3 2n 2.3)
VE1   e1  0  PWL(0 0 1n 1.4 1.5n 1.2 2n 1.4)
VC2   c2  0  PWL(0 3 1n 2.1 2n 2.1)
VB2   b2  0  PWL(0 0 1n 2.45 2n 2.45)
VE2   e2  0  PWL(0 0 1n 1.0 2n 1.0)

* edges: 50 ps ramp rising at 1 ns, 100 ps ramp falling at 1.5 ns
VEP   ep  0  PWL(0 0 1n 0 1.05n 1 1.5n 1 1.6n 0 2n 0)
VEN   en  0  0

* bits 1 1 0 1 0 0 at 1 ns + k*100 ps, sampled at the slot centres
VSP   sp  0  PWL(0 0.3 1.2n 0.3 1.21n -0.3 1.3n -0.3 1.31n 0.3 1.4n 0.3 1.41n -0.3 2n -0.3)
VSN   sn  0  0

* margin: clock rising at 1.0, 1.2, 1.4 ns; data crossing at 0.96, 1.09, 1.36 ns
VKP   kp  0  PWL(0 -1 0.995n -1 1.005n 1 1.095n 1 1.105n -1 1.195n -1 1.205n 1 1.295n 1 1.305n -1 1.395n -1 1.405n 1 2n 1)
VKN   kn  0  0
VDP   dp  0  PWL(0 -1 0.955n -1 0.965n 1 1.085n 1 1.095n -1 1.355n -1 1.365n 1 2n 1)
VDN   dn  0  0

RL1 c1 0 1k
RL2 ep 0 1k
RL3 sp 0 1k
RL4 kp 0 1k
RL5 dp 0 1k

.tran 1p 2n 0 1p

.control
set noaskquit
let check_fail = 0
tran 1p 2n 0 1p

* -----------------------------------------------------------------------------
* Stress, both orders
* -----------------------------------------------------------------------------
* Worst Vbc is 0.35 V and Vce runs from 0.6 V (device 1) to 1.1 V (device 2).

let stress_from = 1e-9
set device_collector = ( c1 c2 )
set device_base      = ( b1 b2 )
set device_emitter   = ( e1 e2 )
unset measure_failed
source ecl_back_stress.sp
remcirc
if abs(vbc_max_v - 0.35) > 1e-3 or abs(vce_min_v - 0.6) > 1e-3 or abs(vce_max_v - 1.1) > 1e-3 or $?measure_failed
  echo FAIL stress order 1: $&vbc_max_v $&vce_min_v $&vce_max_v
  let check_fail = check_fail + 1
end

set device_collector = ( c2 c1 )
set device_base      = ( b2 b1 )
set device_emitter   = ( e2 e1 )
unset measure_failed
source ecl_back_stress.sp
remcirc
if abs(vbc_max_v - 0.35) > 1e-3 or abs(vce_min_v - 0.6) > 1e-3 or abs(vce_max_v - 1.1) > 1e-3 or $?measure_failed
  echo FAIL stress order 2: $&vbc_max_v $&vce_min_v $&vce_max_v
  let check_fail = check_fail + 1
end

set device_collector = ( c1 nowhere )
set device_base      = ( b1 b2 )
set device_emitter   = ( e1 e2 )
unset measure_failed
source ecl_back_stress.sp
remcirc
if $?measure_failed
  echo pass stress missing node flagged
else
  echo FAIL stress missing node not flagged
  let check_fail = check_fail + 1
end

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
* The rise is 30 ps and the fall 60 ps between the 0 V and 1 V levels.

set edge_plus  = ep
set edge_minus = en
compose edge_start values 0.9e-9 1.45e-9
compose edge_rising values 1 0
let edge_low = 0
let edge_high = 1
unset measure_failed
source ecl_back_edges.sp
remcirc
if abs(edge_rise_max - 30e-12) > 0.5e-12 or abs(edge_fall_max - 60e-12) > 0.5e-12 or $?measure_failed
  echo FAIL edges: rise $&edge_rise_max fall $&edge_fall_max
  let check_fail = check_fail + 1
end

compose edge_start values 0.9e-9 1.45e-9 1.7e-9
compose edge_rising values 1 0 1
unset measure_failed
source ecl_back_edges.sp
remcirc
if $?measure_failed
  echo pass edges missing edge flagged
else
  echo FAIL edges missing edge not flagged
  let check_fail = check_fail + 1
end

set edge_plus = nowhere
unset measure_failed
source ecl_back_edges.sp
remcirc
if $?measure_failed
  echo pass edges missing node flagged
else
  echo FAIL edges missing node not flagged
  let check_fail = check_fail + 1
end

* -----------------------------------------------------------------------------
* Order
* -----------------------------------------------------------------------------
* The sent bits are 1 1 0 1 0 0 on the first output and their complement on
* the second, so one flipped expectation gives exactly one error.

set order_plus  = ( sp sn )
set order_minus = ( sn sp )
let order_samples = 6
compose order_time values 1.05e-9 1.15e-9 1.25e-9 1.35e-9 1.45e-9 1.55e-9 1.05e-9 1.15e-9 1.25e-9 1.35e-9 1.45e-9 1.55e-9
compose order_expected values 1 1 0 1 0 0 0 0 1 0 1 1
unset measure_failed
source ecl_back_order.sp
remcirc
if order_errors ne 0 or abs(order_high[0] - 0.3) > 1e-3 or abs(order_low[1] + 0.3) > 1e-3 or $?measure_failed
  echo FAIL order exact: $&order_errors errors
  let check_fail = check_fail + 1
end

compose order_expected values 1 1 1 1 0 0 0 0 1 0 1 1
unset measure_failed
source ecl_back_order.sp
remcirc
if order_errors ne 1 or $?measure_failed
  echo FAIL order one flip: $&order_errors errors
  let check_fail = check_fail + 1
end

compose order_time values 1.05e-9 1.15e-9 1.25e-9 5e-9 1.45e-9 1.55e-9 1.05e-9 1.15e-9 1.25e-9 1.35e-9 1.45e-9 1.55e-9
compose order_expected values 1 1 0 1 0 0 0 0 1 0 1 1
unset measure_failed
source ecl_back_order.sp
remcirc
if $?measure_failed
  echo pass order sample past the end flagged
else
  echo FAIL order sample past the end not flagged
  let check_fail = check_fail + 1
end

* -----------------------------------------------------------------------------
* Margin
* -----------------------------------------------------------------------------
* Captures at 1.0, 1.2 and 1.4 ns against data at 0.96, 1.09 and 1.36 ns give
* a setup of 40 ps and a hold of 90 ps. With the clock pins exchanged the
* captures fall at 1.1 and 1.3 ns, giving 10 ps and 60 ps.

set margin_data_plus   = dp
set margin_data_minus  = dn
set margin_clock_plus  = kp
set margin_clock_minus = kn
let margin_from = 0.9e-9
let margin_to   = 1.9e-9
unset measure_failed
source ecl_back_margin.sp
remcirc
if abs(margin_setup - 40e-12) > 1e-12 or abs(margin_hold - 90e-12) > 1e-12 or $?measure_failed
  echo FAIL margin: setup $&margin_setup hold $&margin_hold
  let check_fail = check_fail + 1
end

set margin_clock_plus  = kn
set margin_clock_minus = kp
unset measure_failed
source ecl_back_margin.sp
remcirc
if abs(margin_setup - 10e-12) > 1e-12 or abs(margin_hold - 60e-12) > 1e-12 or $?measure_failed
  echo FAIL margin exchanged clock: setup $&margin_setup hold $&margin_hold
  let check_fail = check_fail + 1
end

set margin_data_plus = en
set margin_clock_plus  = kp
set margin_clock_minus = kn
unset measure_failed
source ecl_back_margin.sp
remcirc
if $?measure_failed
  echo pass margin flat data flagged
else
  echo FAIL margin flat data not flagged
  let check_fail = check_fail + 1
end

* -----------------------------------------------------------------------------
* Result
* -----------------------------------------------------------------------------

echo check_failures = $&check_fail
if check_fail > 0
  quit 1
end
quit 0
.endc

.end
