* =============================================================================
* lvl_shift.sp  CMOS line to VCC-level CML data
* =============================================================================

.subckt lvl_shift line vdd vcc vss out_p out_n bias

* true and complement drive
XM1   line_n line   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u       ; complement edge matched to the pass gate
XM2   line_n line   vss    vss  sg13_lv_nmos w=3u   l=0.13u       ; complement edge matched to the pass gate
XM3   line_p vdd    line   vss  sg13_lv_nmos w=2u   l=0.13u       ; pass gate, one inverter delay
XM4   line_p vss    line   vdd  sg13_lv_pmos w=4u   l=0.13u       ; pass gate, one inverter delay

* loads
XR1   vcc    out_p  vss    rppd          w=0.5u l=2.65u           ; 1.5 k, 0.3 V at 0.2 mA
XR2   vcc    out_n  vss    rppd          w=0.5u l=2.65u           ; 1.5 k, 0.3 V at 0.2 mA

* cascode base, VCC - 0.3 V
* A deeper base puts more than 1.4 V across the off cascode at -40 C.
XR3   vcc    cas    vss    rppd          w=0.5u l=11.4u           ; 6 k, 0.3 V at 50 uA
XM9   cas    bias   vss    vss  sg13_hv_nmos w=5u   l=0.5u        ; 50 uA mirror
XC1   cas    vss    cap_cmim             w=10u  l=10u             ; holds the base through switching

* cascodes
* Keep the cascodes. Without them the switch gate edges reach the outputs,
* which overshoot VCC by 0.13 V and forward-bias the next data pair.
XQ1   out_n  cas    drain_n vss npn13G2  Nx=1                     ; 0.2 mA, least collector capacitance
XQ2   out_p  cas    drain_p vss npn13G2  Nx=1                     ; 0.2 mA, least collector capacitance

* keep-alive
* A small current under each cascode stops its emitter floating up while off,
* which added 90 ps to every edge.
XM10  drain_n bias  vss    vss  sg13_hv_nmos w=1u   l=0.5u        ; 10 uA mirror, 15 mV off the high level
XM11  drain_p bias  vss    vss  sg13_hv_nmos w=1u   l=0.5u        ; 10 uA mirror, 15 mV off the high level

* switches, each under its own source
XM5   drain_n line_p src_n vss  sg13_hv_nmos w=20u  l=0.45u       ; wide, leaves 0.3 V on the source
XM6   drain_p line_n src_p vss  sg13_hv_nmos w=20u  l=0.45u       ; wide, leaves 0.3 V on the source

* current sources
XM7   src_n  bias   vss    vss  sg13_hv_nmos w=20u  l=0.5u ng=2   ; 0.2 mA mirror
XM8   src_p  bias   vss    vss  sg13_hv_nmos w=20u  l=0.5u ng=2   ; 0.2 mA mirror

.ends lvl_shift
