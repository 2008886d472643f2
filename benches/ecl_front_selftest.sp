* =============================================================================
* ecl_front_selftest.sp  known answers for the ecl_front measurements
* =============================================================================

* =============================================================================
* synthetic waveforms, 10 ps ramps centred on the listed instants
* =============================================================================
* clock rises through its pair at 1, 2 and 3 ns and falls at 1.5 and 2.5 ns
VCKP   ck_p   0  PULSE(0 1 0.99n 20p 20p 480p 1n)
VCKN   ck_n   0  0.5
VREF   ref    0  0.5

* d1 crosses at 0.80 1.22 1.90 2.45 ns
VD1    d1_p   0  PWL(0 0 0.795n 0 0.805n 1 1.215n 1 1.225n 0 1.895n 0 1.905n 1 2.445n 1 2.455n 0)
* d2 crosses at 0.95 1.25 1.70 2.50 ns
VD2    d2_p   0  PWL(0 0 0.945n 0 0.955n 1 1.245n 1 1.255n 0 1.695n 0 1.705n 1 2.495n 1 2.505n 0)
VFLAT  flat   0  0.2

* streams, slots of 125 ps from 1 ns, crossings 10 ps into each slot
VE     e_p    0  PWL(0 -0.3 1.005n -0.3 1.015n 0.3 1.130n 0.3 1.140n -0.3 1.255n -0.3 1.265n 0.3
+                    1.380n 0.3 1.390n -0.3)
VO     o_p    0  PWL(0 0.3 1.005n 0.3 1.015n -0.3 1.130n -0.3 1.140n 0.3 1.255n 0.3 1.265n -0.3
+                    1.380n -0.3 1.390n 0.3)
VSN    s_n    0  0

* two devices, the worst of each figure on a different one
VCA    ca     0  PWL(0 1.3 3n 0.6)
VBA    ba     0  0.95
VCB    cb     0  PWL(0 1.0 3n 0.45)
VBB    bb     0  0.75
VEE    ee     0  0

RLOAD  ck_p   0  1k

.tran 1p 3.2n

* =============================================================================
* margins
* =============================================================================
.control
let selftest_failures = 0
let measure_failures = 0
run
let window_start = 0.3n
let window_stop = 3.1n

* worst setup from d2, worst hold from d1
let measure_task = 1
set margin_label = rise_d1_d2
set margin_clock = ( ck_p ck_n )
let margin_rising = 1
let margin_sides = 3
set margin_data = ( d1_p ref d2_p ref )
.endc
.include ecl_front_measure.sp
.control
if abs(margin_setup_ps - 50) > 0.5
  echo "FAIL: rise_d1_d2 setup $&margin_setup_ps, expected 50"
  let selftest_failures = selftest_failures + 1
end
if abs(margin_hold_ps - 220) > 0.5
  echo "FAIL: rise_d1_d2 hold $&margin_hold_ps, expected 220"
  let selftest_failures = selftest_failures + 1
end

* same pairs in the other order
set margin_label = rise_d2_d1
set margin_data = ( d2_p ref d1_p ref )
.endc
.include ecl_front_measure.sp
.control
if abs(margin_setup_ps - 50) > 0.5
  echo "FAIL: rise_d2_d1 setup $&margin_setup_ps, expected 50"
  let selftest_failures = selftest_failures + 1
end
if abs(margin_hold_ps - 220) > 0.5
  echo "FAIL: rise_d2_d1 hold $&margin_hold_ps, expected 220"
  let selftest_failures = selftest_failures + 1
end

* falling edge
set margin_label = fall_d1
let margin_rising = 0
set margin_data = ( d1_p ref )
.endc
.include ecl_front_measure.sp
.control
if abs(margin_setup_ps - 280) > 0.5
  echo "FAIL: fall_d1 setup $&margin_setup_ps, expected 280"
  let selftest_failures = selftest_failures + 1
end
if abs(margin_hold_ps - 400) > 0.5
  echo "FAIL: fall_d1 hold $&margin_hold_ps, expected 400"
  let selftest_failures = selftest_failures + 1
end

* clock pins exchanged, its rising crossings are the falling ones above
set margin_label = rise_swapped_clock
set margin_clock = ( ck_n ck_p )
let margin_rising = 1
.endc
.include ecl_front_measure.sp
.control
if abs(margin_setup_ps - 280) > 0.5
  echo "FAIL: rise_swapped_clock setup $&margin_setup_ps, expected 280"
  let selftest_failures = selftest_failures + 1
end
if abs(margin_hold_ps - 400) > 0.5
  echo "FAIL: rise_swapped_clock hold $&margin_hold_ps, expected 400"
  let selftest_failures = selftest_failures + 1
end
if measure_failures > 0
  echo "FAIL: clean margin inputs counted $&measure_failures failures"
  let selftest_failures = selftest_failures + 1
end

* data that never switches must fail
set margin_label = flat_data
set margin_clock = ( ck_p ck_n )
set margin_data = ( flat ref )
.endc
.include ecl_front_measure.sp
.control
if measure_failures < 1
  echo "FAIL: flat data was not counted"
  let selftest_failures = selftest_failures + 1
end
let measure_failures = 0

* a missing net must fail
set margin_label = missing_data
set margin_data = ( nonet_p nonet_n )
.endc
.include ecl_front_measure.sp
.control
if measure_failures < 1
  echo "FAIL: missing data net was not counted"
  let selftest_failures = selftest_failures + 1
end
let measure_failures = 0
.endc

* =============================================================================
* symbol order
* =============================================================================
* Bit 0 of lines 0 to 7 is 1 0 0 1 1 1 0 1, so E should read 1 0 1 0 and
* O 0 1 1 1. O carries 0 1 0 1, one wrong slot.
.control
let measure_task = 2
let order_first = 1n
let order_slot = 125p
let order_symbols = 4
let order_pattern = vector(128)*0
let order_pattern[0] = 1
let order_pattern[48] = 1
let order_pattern[64] = 1
let order_pattern[80] = 1
let order_pattern[112] = 1
set order_streams = ( e_p s_n 0 o_p s_n 1 )
.endc
.include ecl_front_measure.sp
.control
if order_errors <> 1
  echo "FAIL: order gave $&order_errors errors, expected 1"
  let selftest_failures = selftest_failures + 1
end
if abs(order_early_ps - 10) > 0.5
  echo "FAIL: transition offset $&order_early_ps ps, expected 10"
  let selftest_failures = selftest_failures + 1
end

* E and O exchanged
set order_streams = ( o_p s_n 0 e_p s_n 1 )
.endc
.include ecl_front_measure.sp
.control
if order_errors <> 7
  echo "FAIL: exchanged streams gave $&order_errors errors, expected 7"
  let selftest_failures = selftest_failures + 1
end
if measure_failures > 0
  echo "FAIL: clean order inputs counted $&measure_failures failures"
  let selftest_failures = selftest_failures + 1
end

* a missing stream must fail
set order_streams = ( nonet_p s_n 0 )
.endc
.include ecl_front_measure.sp
.control
if measure_failures < 1
  echo "FAIL: missing stream was not counted"
  let selftest_failures = selftest_failures + 1
end
let measure_failures = 0
.endc

* =============================================================================
* npn stress
* =============================================================================
.control
let measure_task = 3
set npn_terminals = ( ca ba ee cb bb ee )
.endc
.include ecl_front_measure.sp
.control
if abs(vbc_max_v - 0.35) > 0.001
  echo "FAIL: vbc_max_v $&vbc_max_v, expected 0.35"
  let selftest_failures = selftest_failures + 1
end
if abs(vce_min_v - 0.45) > 0.001
  echo "FAIL: vce_min_v $&vce_min_v, expected 0.45"
  let selftest_failures = selftest_failures + 1
end
if abs(vce_max_v - 1.3) > 0.001
  echo "FAIL: vce_max_v $&vce_max_v, expected 1.3"
  let selftest_failures = selftest_failures + 1
end

* other order
set npn_terminals = ( cb bb ee ca ba ee )
.endc
.include ecl_front_measure.sp
.control
if abs(vbc_max_v - 0.35) > 0.001
  echo "FAIL: reversed vbc_max_v $&vbc_max_v, expected 0.35"
  let selftest_failures = selftest_failures + 1
end
if abs(vce_min_v - 0.45) > 0.001
  echo "FAIL: reversed vce_min_v $&vce_min_v, expected 0.45"
  let selftest_failures = selftest_failures + 1
end
if abs(vce_max_v - 1.3) > 0.001
  echo "FAIL: reversed vce_max_v $&vce_max_v, expected 1.3"
  let selftest_failures = selftest_failures + 1
end
if measure_failures > 0
  echo "FAIL: clean stress inputs counted $&measure_failures failures"
  let selftest_failures = selftest_failures + 1
end

* a missing terminal must fail
set npn_terminals = ( ca nonet ee )
.endc
.include ecl_front_measure.sp
.control
if measure_failures < 1
  echo "FAIL: missing terminal was not counted"
  let selftest_failures = selftest_failures + 1
end

* =============================================================================
* verdict
* =============================================================================
echo "selftest_failures = $&selftest_failures"
if selftest_failures > 0
  quit 1
end
quit 0
.endc

.end
