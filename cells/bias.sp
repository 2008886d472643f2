* =============================================================================
* bias.sp  tail bias reference, line driver and ready flag
* =============================================================================
* The bench feeds 100 uA into iref. Every VCC tail in the slice is an
* sg13_hv_nmos of l = 0.5u that mirrors nbias, at w = 10u per 100 uA, except
* the clock buffers' tails, which copy their own Vbe reference, and the final
* stage's, which copy nbias as a current against the block's own ground.

.subckt bias iref nbias ready vcc vdd vss

* reference, one unit
XM1   iref   iref   vss    vss   sg13_hv_nmos w=10u  l=0.5u          ; 100 uA, one tail unit

* tenfold copy
XM2   pg     iref   vss    vss   sg13_hv_nmos w=100u l=0.5u ng=10    ; 1 mA into the pMOS diode
XM3   pg     pg     vcc    vcc   sg13_hv_pmos w=50u  l=0.5u ng=10    ; 1 mA diode

* line driver
* The line carries about 40 pF of tail gates. A 5 mA diode holds it with a
* time constant near 1 ns, where the 100 uA reference alone would take 40 ns.
XM4   nbias  pg     vcc    vcc   sg13_hv_pmos w=250u l=0.5u ng=50    ; 5 mA, five times XM3
XM5   nbias  nbias  vss    vss   sg13_hv_nmos w=500u l=0.5u ng=50    ; 50 units at the tail density

* -----------------------------------------------------------------------------
* Ready detector
* -----------------------------------------------------------------------------

* threshold current, VCC less one pMOS drop over rppd
XR1   tg     vss    vss          rppd         w=0.5u l=200u          ; about 14 uA, 400 squares
XM6   tg     tg     vcc    vcc   sg13_hv_pmos w=2u   l=2u   m=10     ; ten units of the threshold source
XM7   sense  tg     vcc    vcc   sg13_hv_pmos w=2u   l=2u   m=6      ; 0.6 of XM6, threshold while ready
XM8   extra  tg     vcc    vcc   sg13_hv_pmos w=2u   l=2u            ; one unit more until ready
XM9   sense  ok     extra  vcc   sg13_hv_pmos w=2u   l=0.5u          ; switch, gives the hysteresis

* tail copy, five tail units in series for a fifth of the current at the tails' width
XM10  sense  nbias  s1     vss   sg13_hv_nmos w=10u  l=0.5u          ; same finger as a tail
XM11  s1     nbias  s2     vss   sg13_hv_nmos w=10u  l=0.5u          ; same as XM10
XM12  s2     nbias  s3     vss   sg13_hv_nmos w=10u  l=0.5u          ; same as XM10
XM13  s3     nbias  s4     vss   sg13_hv_nmos w=10u  l=0.5u          ; same as XM10
XM14  s4     nbias  vss    vss   sg13_hv_nmos w=10u  l=0.5u          ; same as XM10

* filter
* The difference current slews this capacitance, so ready follows the line
* only after it has held its level for tens of ns and ignores short dips.
* It goes to VCC so that sense rises with the supply and ready starts low.
XC1   vcc    sense  cap_cmim                  w=20u  l=20u           ; about 0.6 pF

* VCC flag
XM15  ok     sense  vcc    vcc   sg13_hv_pmos w=1u   l=0.5u          ; drives two gates
XM16  ok     sense  vss    vss   sg13_hv_nmos w=1u   l=0.5u          ; same as XM15

* down to VDD
* The load is always on, so ready reads low while VCC is absent.
XM17  rb     ok     vss    vss   sg13_hv_nmos w=2u   l=0.5u          ; gate at VCC, far stronger than XM18
XM18  rb     vss    vdd    vdd   sg13_lv_pmos w=0.15u l=2u           ; weak load, about 2 uA while ready
XM19  ready  rb     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u         ; drives the logic's input and its wire
XM20  ready  rb     vss    vss   sg13_lv_nmos w=0.5u l=0.13u         ; same as XM19

.ends bias
