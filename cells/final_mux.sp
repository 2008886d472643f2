* =============================================================================
* final_mux.sp  half-rate 2:1 tap selector with CML output
* =============================================================================

.subckt final_mux e_p e_n o_p o_n ck_p ck_n q_p q_n vcc vss bias

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
* A latch output sitting at VCC cannot drive the selector bases directly, as the
* selector collectors fall to VCC-0.4 V. The buffers shift the high level to
* VCC-0.08 V with a 0.2 V swing and carry the selector base charge.

* E buffer
XRE0  vcc      e_top     vss       rppd w=4u  l=0.551u      ; 53 ohm, 80 mV common drop
XREP  e_top    e_buf_p   vss       rppd w=2u  l=0.777u      ; 133 ohm, 0.2 V swing
XREN  e_top    e_buf_n   vss       rppd w=2u  l=0.777u      ; 133 ohm, 0.2 V swing
XQE1  e_buf_n  e_p       e_tail    vss  npn13G2 Nx=2        ; 1.5 mA, ikf margin
XQE2  e_buf_p  e_n       e_tail    vss  npn13G2 Nx=2        ; 1.5 mA, ikf margin
XME   e_tail   bias      vss       vss  sg13_hv_nmos w=150u l=0.5u ng=15  ; 1.5 mA tail

* O buffer
XRO0  vcc      o_top     vss       rppd w=4u  l=0.551u      ; 53 ohm, 80 mV common drop
XROP  o_top    o_buf_p   vss       rppd w=2u  l=0.777u      ; 133 ohm, 0.2 V swing
XRON  o_top    o_buf_n   vss       rppd w=2u  l=0.777u      ; 133 ohm, 0.2 V swing
XQO1  o_buf_n  o_p       o_tail    vss  npn13G2 Nx=2        ; 1.5 mA, ikf margin
XQO2  o_buf_p  o_n       o_tail    vss  npn13G2 Nx=2        ; 1.5 mA, ikf margin
XMO   o_tail   bias      vss       vss  sg13_hv_nmos w=150u l=0.5u ng=15  ; 1.5 mA tail

* -----------------------------------------------------------------------------
* Selector
* -----------------------------------------------------------------------------
* The loads are 25 ohm at 12 mA rather than 50 ohm at 6 mA. The output node
* carries about 500 fF with the predriver bases and their tails, and the edge
* at 125 C is set by that RC, not by the clock.
* 50 ohm gave edges near 25 ps and 30 ohm 21 ps at 125 C.

* output loads
XR0   vcc      q_top     vss       rppd w=24u l=0.5u        ; 8 ohm, 0.1 V common drop at 12.6 mA
XRP   q_top    q_p       vss       rppd w=10u l=0.738u      ; 25 ohm, 0.3 V swing
XRN   q_top    q_n       vss       rppd w=10u l=0.738u      ; 25 ohm, 0.3 V swing

* data pairs
XQ1   q_n      e_buf_p   sel_e     vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 50 mV less Vbe than Nx = 5
XQ2   q_p      e_buf_n   sel_e     vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 50 mV less Vbe than Nx = 5
XQ3   q_n      o_buf_p   sel_o     vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 50 mV less Vbe than Nx = 5
XQ4   q_p      o_buf_n   sel_o     vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 50 mV less Vbe than Nx = 5

* clock pair and tail
XQ5   sel_e    ck_p      sel_tail  vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 1.5 ps faster edge than Nx = 5 near ikf
XQ6   sel_o    ck_n      sel_tail  vss  npn13G2 Nx=10       ; 1.2 mA an emitter, 1.5 ps faster edge than Nx = 5 near ikf
XM1   sel_tail bias      vss       vss  sg13_hv_nmos w=1200u l=0.5u ng=120 ; 12 mA tail, 10 um fingers

* keep-alive
* The deselected pair's emitter would float up toward its base and leave the
* pair with Vce near 0.3 V. 0.3 mA holds it near 0.4 V from -40 to 25 C.
XM2   sel_e    bias      vss       vss  sg13_hv_nmos w=30u   l=0.5u ng=3 ; 0.3 mA, 8 mV on the 25 ohm loads
XM3   sel_o    bias      vss       vss  sg13_hv_nmos w=30u   l=0.5u ng=3 ; 0.3 mA, 8 mV on the 25 ohm loads

.ends final_mux
