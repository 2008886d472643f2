* =============================================================================
* driver_slice.sp  one HBT CML output slice, MSB and LSB
* =============================================================================

.subckt driver_slice m_p m_n l_p l_n out_p out_n itail_m itail_l vcc vss

* back-termination
XR1   vcc  out_p  vss  rsil w=1u l=92.5u   ; 640 ohm, 16 in parallel give 40 ohm, 3 contacts for 0.85 mA
XR2   vcc  out_n  vss  rsil w=1u l=92.5u   ; same as XR1

* MSB pair
XQ1   out_n  m_p  em  vss  npn13G2 Nx=1   ; 0.88 mA, one emitter keeps the pad capacitance low
XQ2   out_p  m_n  em  vss  npn13G2 Nx=1   ; same as XQ1

* LSB pair
XQ3   out_n  l_p  el  vss  npn13G2 Nx=1   ; 0.44 mA, smallest device
XQ4   out_p  l_n  el  vss  npn13G2 Nx=1   ; same as XQ3

* tails
XM1   em  itail_m  vss  vss  sg13_hv_nmos w=88u l=0.5u ng=8   ; 0.88 mA, 8.8 bias units
XM2   el  itail_l  vss  vss  sg13_hv_nmos w=44u l=0.5u ng=4   ; 0.44 mA at mid code, 1:1 with the trim DAC unit

.ends driver_slice
