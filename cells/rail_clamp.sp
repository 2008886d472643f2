* =============================================================================
* rail_clamp.sp  RC-triggered VCC to VSS ESD clamp
* =============================================================================
* The trigger node holds the inverter input low for about 0.5 us after a fast
* VCC edge, which outlasts an HBM discharge. A supply that starts faster than
* about ten time constants fires the clamp too, so the supply ramp is an
* operating condition.

.subckt rail_clamp vcc vss

* trigger
XR1   vcc   trigger  vss  rppd w=1u l=500u   ; 128 kohm, with XC1 a time constant near 1 us
XC1   trigger  vss  cap_cmim w=70u l=70u     ; 7.4 pF, linear so the time constant holds at any VCC

* inverter
XM1   gate  trigger  vcc  vcc  sg13_hv_pmos w=200u l=0.5u ng=20   ; charges the clamp gate within 1 ns
XM2   gate  trigger  vss  vss  sg13_hv_nmos w=20u l=0.5u ng=2     ; holds the gate against drain coupling

* clamp
XM3   vcc   gate     vss  vss  sg13_hv_nmos w=3000u l=0.5u ng=150   ; 1.33 A under 3.6 V at slow, 0.14 uA off at 125 C

.ends rail_clamp
