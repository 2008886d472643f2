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
XM10  gate_r  bias    vss    vss  sg13_hv_nmos w=8u   l=2u      ; 20 uA
XM12  gate_r  gate_r  vcc    vcc  sg13_hv_pmos w=32u  l=2u      ; 20 uA diode
XM4   gate_n  gate_r  vcc    vcc  sg13_hv_pmos w=160u l=2u      ; 0.1 mA, five copies of XM12
XQ4   gate_n  gate_n  base   vss  npn13G2      Nx=1              ; level shift for XQ5, as XQ5
XQ3   base    base    vss    vss  npn13G2      Nx=1              ; replica at 0.1 mA, Vce = Vbe

* Vbe over rppd
XQ5   drain   gate_n  vbe    vss  npn13G2      Nx=1              ; follower, 0.1 mA at typical
XR4   vbe     vss     vss         rppd         w=1u   l=29.5u    ; 7.9 k, 0.1 mA at a typical Vbe
XM5   drain   gate_p  vcc    vcc  sg13_hv_pmos w=160u l=2u      ; takes XQ5's current

* pMOS gate shift
* The pMOS gate sits about 1 V under VCC at -40 C, which would leave XQ5 0.5 V
* forward base to collector, so XR5 lifts its collector 0.3 V above the gate.
* The gate and the tail gate sink the same 20 uA, so the tail copies Vbe/XR4
* alone.
XR5   drain   gate_p  vss         rppd         w=0.5u l=29u      ; 15 k, 0.3 V at 20 uA
XM9   gate_p  bias    vss    vss  sg13_hv_nmos w=8u   l=2u      ; 20 uA, long so the sinks agree
XM11  tail_g  bias    vss    vss  sg13_hv_nmos w=8u   l=2u      ; 20 uA, takes XM9's share out of the copy

* starting guess
* A deck of several hundred npn13G2 may not find these nodes alone, so the
* supply-independent ones start near their -40 C levels.
.nodeset v(base)=0.85 v(gate_n)=1.7 v(vbe)=0.85 v(tail_g)=1.0

* tail gate
XM7   tail_g  gate_p  vcc    vcc  sg13_hv_pmos w=160u l=2u      ; copy of XM5
XM8   tail_g  tail_g  vss    vss  sg13_hv_nmos w=20u  l=1u      ; one tail unit, long to copy over the tail's Vds range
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
XM1   tail   tail_g vss   vss  sg13_hv_nmos w={units*200u} l=1u ng={units*20} ; units x 10 copies of XM8

.ends ckbuf
