* =============================================================================
* bias.sp  tail bias reference and line driver
* =============================================================================
* The bench feeds 100 uA into iref. Every VCC tail in the slice is an
* sg13_hv_nmos of l = 0.5u that mirrors nbias, at w = 10u per 100 uA, except
* the clock buffers' tails, which copy their own Vbe reference.

.subckt bias iref nbias vcc vss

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

.ends bias
