* =============================================================================
* lvl_shift.sp  CMOS line to VCC-level CML data
* =============================================================================

.subckt lvl_shift line vdd vcc vss out_p out_n bias

* true and complement drive
XM1   line_n line   vdd    vdd  sg13_lv_pmos w=12u  l=0.13u       ; complement edge matched to the pass gate
XM2   line_n line   vss    vss  sg13_lv_nmos w=6u   l=0.13u       ; complement edge matched to the pass gate
XM3   line_p vdd    line   vss  sg13_lv_nmos w=4u   l=0.13u       ; pass gate, one inverter delay, sized for the 40 um switch
XM4   line_p vss    line   vdd  sg13_lv_pmos w=8u   l=0.13u       ; pass gate, one inverter delay, sized for the 40 um switch

* loads
XR1   vcc    out_p  vss    rppd          w=0.5u l=2.65u           ; 1.5 k, 0.27 V at 0.18 mA
XR2   vcc    out_n  vss    rppd          w=0.5u l=2.65u           ; 1.5 k, 0.27 V at 0.18 mA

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
XM5   drain_n line_p src_n vss  sg13_hv_nmos w=40u  l=0.45u ng=4  ; near threshold at 0.2 mA, leaves 0.23 V on the source at -40 C
XM6   drain_p line_n src_p vss  sg13_hv_nmos w=40u  l=0.45u ng=4  ; near threshold at 0.2 mA, leaves 0.23 V on the source at -40 C

* source gate
* The sources run at a quarter of the bias line's current density, so their
* Vdsat sits about 0.1 V under that of a tail on the bias line and they stay
* saturated under a switch gated from VDD at every corner. The gate is fed
* from VCC through rppd rather than a pMOS mirror, which held the lane's
* power-up at its first step. The current follows VCC - Vgs over rppd, so the
* swing follows VCC and rppd spread cancels from it.
XR4   vcc      source_g vss              rppd         w=0.5u l=33u   ; 17.2 k, 0.09 mA at typical, Vdsat 50 mV under the switch at cold
XM15  source_g source_g vss  vss  sg13_hv_nmos w=40u  l=0.5u ng=4    ; 0.09 mA at a quarter of the tail density
XC2   source_g vss      cap_cmim               w=10u  l=10u          ; holds the gate through switching

* current sources
XM7   src_n  source_g vss    vss  sg13_hv_nmos w=80u  l=0.5u ng=8   ; 0.18 mA at typical, twice XM15
XM8   src_p  source_g vss    vss  sg13_hv_nmos w=80u  l=0.5u ng=8   ; 0.18 mA at typical, twice XM15

.ends lvl_shift
