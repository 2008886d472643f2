* =============================================================================
* ckbuf.sp  bench clock to Vbe-tracking ECL lower-pair clock
* =============================================================================

.subckt ckbuf ck_p ck_n o_p o_n vcc vss bias units=4 shift=0.6 swing=0.22

* -----------------------------------------------------------------------------
* Vbe reference
* -----------------------------------------------------------------------------
* The tail is the replica's Vbe over XR4, so XR1 drops shift x Vbe/Vbe(25 C)
* and the clock high level follows the Vbe of the pairs it serves, while rppd
* spread cancels out of both the level and the swing. XQ4 and XQ5 run near the
* same current, which puts the top of XR4 at the replica's Vbe within Vt ln of
* their current ratio, about 5 mV over the corners.

* replica, fed from the bias line
XM10  gate_r  bias    vss    vss  sg13_hv_nmos w=20u  l=1u      ; 0.1 mA
XM12  gate_r  gate_r  vcc    vcc  sg13_hv_pmos w=24u  l=0.5u    ; 0.1 mA diode, small gates for a fast start
XM4   gate_n  gate_r  vcc    vcc  sg13_hv_pmos w=24u  l=0.5u    ; 0.1 mA copy of XM12
XQ4   gate_n  gate_n  base   vss  npn13G2      Nx=1              ; level shift for XQ5, as XQ5
XQ3   base    base    vss    vss  npn13G2      Nx=1              ; replica at 0.1 mA, Vce = Vbe

* Vbe over rppd
XQ5   drain   gate_n  vbe    vss  npn13G2      Nx=1              ; follower, 0.1 mA at typical
XR4   vbe     vss     vss         rppd         w=1u   l=29.5u    ; 7.9 k, 0.1 mA at a typical Vbe
XM5   drain   gate_p  vcc    vcc  sg13_hv_pmos w=24u  l=0.5u    ; XQ5's current and XM9's

* pMOS gate shift
* The pMOS gate sits about 1 V under VCC at -40 C, which would leave XQ5 0.5 V
* forward base to collector, so XR5 lifts its collector 0.5 V above the gate.
* The gate and the tail gate sink the same 0.1 mA a unit, so the tail copies
* Vbe/XR4 alone. The pMOS gates are small so that these currents slew them
* within a few ns of power-up, where larger ones held the lane's first step.
XR5   drain   gate_p  vss         rppd         w=0.5u l=9.6u     ; 5 k, 0.5 V at 0.1 mA
XM9   gate_p  bias    vss    vss  sg13_hv_nmos w=20u  l=1u      ; 0.1 mA
XM11  tail_g  bias    vss    vss  sg13_hv_nmos w={units*20u} l=1u ; units x 0.1 mA, takes XM9's share out of the copy

* tail gate
* The copy runs at a fifth of the tail, so it charges the tail gate within a
* few ns of power-up.
XM7   tail_g  gate_p  vcc    vcc  sg13_hv_pmos w={units*24u} l=0.5u ; units copies of XM5
XM8   tail_g  tail_g  vss    vss  sg13_hv_nmos w={units*13u} l=0.5u ; about an eighth of the tail, sized for XM7 at its larger Vds
XC1   tail_g  vss     cap_cmim                 w=20u  l=20u     ; holds the tail gate through the clock edges

* -----------------------------------------------------------------------------
* Buffer
* -----------------------------------------------------------------------------

* shift and loads
XR1   vcc    top    vss   rppd          w={units*2u} l={shift*7.31u} ; shift at units x 1 mA
XR2   top    o_n    vss   rppd          w={units*2u} l={swing*6.8u}  ; swing at units x 1 mA
XR3   top    o_p    vss   rppd          w={units*2u} l={swing*6.8u}  ; swing at units x 1 mA
XC2   top    vcc    cap_cmim            w={units*10u} l=20u          ; holds the high level through the edges

* switching pair
XQ1   o_n    ck_p   tail  vss  npn13G2  Nx={units}                    ; 1 mA per emitter, under ikf
XQ2   o_p    ck_n   tail  vss  npn13G2  Nx={units}                    ; 1 mA per emitter, under ikf

* tail
XM1   tail   tail_g vss   vss  sg13_hv_nmos w={units*100u} l=0.5u ng={units*10} ; 7.7 copies of XM8

.ends ckbuf
