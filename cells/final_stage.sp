* =============================================================================
* final_stage.sp  eight final muxes and their 8 GHz clock buffer
* =============================================================================

.subckt final_mux e_p e_n o_p o_n ck_p ck_n q_p q_n on vcc vss bias

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* A mux whose tap carries no slice is switched off at its tail gates, so no
* device stands in series with the tails. The mux's own gate line takes the
* shared bias through XMP, which carries no DC current, and XMG grounds it
* when on is low.
* A tap turning on takes its gate charge from the shared line, which dips
* about 90 mV for some tens of ns. The enables are static, set with the tap map.

XMI1  off        on    vcc   vcc  sg13_hv_pmos w=2u l=0.5u        ; drives XMG's gate only
XMI2  off        on    vss   vss  sg13_hv_nmos w=2u l=0.5u        ; as XMI1
XMP   tail_gate  on    bias  vss  sg13_hv_nmos w=10u l=0.5u ng=5  ; wide, as its source sits 1 V up; the line settles in ns, not 0.1 us
XMG   tail_gate  off   vss   vss  sg13_hv_nmos w=2u l=0.5u        ; grounds the gate line; its leakage drops under 1 uV across XMP when on

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
* A latch output sitting at VCC cannot drive the selector bases directly, as the
* selector collectors fall to VCC-0.4 V. The buffers shift the high level to
* VCC-0.11 V with a 0.15 V swing and carry the selector base charge.
* The high level sets the deselected data pair's Vce, which carries only the
* keep-alive current. At VCC-0.08 V it fell to 0.37 V at 125 C, so the shift is
* 30 mV deeper and the swing 50 mV smaller, which keeps the buffer's own Vbc.

* E buffer
XRE0  vcc      e_top     vss       rppd w=4u  l=1.22u       ; 92 ohm, 0.11 V common drop at 1.2 mA
XREP  e_top    e_buf_p   vss       rppd w=2u  l=0.775u      ; 126 ohm, 0.15 V swing at 1.2 mA
XREN  e_top    e_buf_n   vss       rppd w=2u  l=0.775u      ; 126 ohm, 0.15 V swing at 1.2 mA
XQE1  e_buf_n  e_p       e_tail    vss  npn13G2 Nx=2        ; 1.2 mA, ikf margin
XQE2  e_buf_p  e_n       e_tail    vss  npn13G2 Nx=2        ; 1.2 mA, ikf margin
XME   e_tail   tail_gate vss       vss  sg13_hv_nmos w=120u l=0.5u ng=12  ; 1.2 mA tail, 0.3 mA less than six muxes had

* O buffer
XRO0  vcc      o_top     vss       rppd w=4u  l=1.22u       ; as XRE0
XROP  o_top    o_buf_p   vss       rppd w=2u  l=0.775u      ; as XREP
XRON  o_top    o_buf_n   vss       rppd w=2u  l=0.775u      ; as XREP
XQO1  o_buf_n  o_p       o_tail    vss  npn13G2 Nx=2        ; as XQE1
XQO2  o_buf_p  o_n       o_tail    vss  npn13G2 Nx=2        ; as XQE1
XMO   o_tail   tail_gate vss       vss  sg13_hv_nmos w=120u l=0.5u ng=12  ; as XME

* -----------------------------------------------------------------------------
* Selector
* -----------------------------------------------------------------------------
* The loads are 26 ohm rather than 50 ohm. The output node carries about
* 500 fF with the predriver bases and their tails, and the edge at 125 C is
* set by that RC, not by the clock: 50 ohm gave edges near 25 ps and 30 ohm
* 21 ps at 125 C. The edge follows the load, not the tail, so the tail is cut
* from the 12 mA of the six-mux stage to 9 mA for eight muxes in the energy
* row, at the same 26 ohm: the swing falls from 0.31 to 0.23 V, still nine
* times the 25 mV that switches a predriver pair, and the data pairs' Vbc
* falls with the load's drop. 10 mA gave 0.1 ps faster edges at 125 C.
* XRP and XRN are 13 um wide because they carry up to 11 mA at fast, and
* rppd allows 1.2 mA/um.

* output loads
XR0   vcc      q_top     vss       rppd w=24u l=0.575u      ; 8.3 ohm, 80 mV common drop at 9.6 mA, output levels kept
XRP   q_top    q_p       vss       rppd w=13u l=1.045u      ; 26 ohm, 0.23 V swing at 9 mA
XRN   q_top    q_n       vss       rppd w=13u l=1.045u      ; 26 ohm, 0.23 V swing at 9 mA

* data pairs
XQ1   q_n      e_buf_p   sel_e     vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 50 mV less Vbe than Nx = 5
XQ2   q_p      e_buf_n   sel_e     vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 50 mV less Vbe than Nx = 5
XQ3   q_n      o_buf_p   sel_o     vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 50 mV less Vbe than Nx = 5
XQ4   q_p      o_buf_n   sel_o     vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 50 mV less Vbe than Nx = 5

* clock pair and tail
XQ5   sel_e    ck_p      sel_tail  vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 1.5 ps faster edge than Nx = 5 near ikf
XQ6   sel_o    ck_n      sel_tail  vss  npn13G2 Nx=10       ; 0.9 mA an emitter, 1.5 ps faster edge than Nx = 5 near ikf
XM1   sel_tail tail_gate vss       vss  sg13_hv_nmos w=900u  l=0.5u ng=90  ; 9 mA tail, 10 um fingers

* keep-alive
* The deselected pair's emitter would float up toward its base and leave the
* pair with Vce near 0.3 V. 0.3 mA with the buffers' high level at VCC-0.11 V
* holds it above 0.42 V from -40 to 125 C.
XM2   sel_e    tail_gate vss       vss  sg13_hv_nmos w=30u   l=0.5u ng=3 ; 0.3 mA, 8 mV on the 25 ohm loads
XM3   sel_o    tail_gate vss       vss  sg13_hv_nmos w=30u   l=0.5u ng=3 ; 0.3 mA, 8 mV on the 25 ohm loads

.ends final_mux

.subckt final_stage
+ preemsb_p preemsb_n preomsb_p preomsb_n mainemsb_p mainemsb_n mainomsb_p mainomsb_n
+ postemsb_p postemsb_n postomsb_p postomsb_n post2emsb_p post2emsb_n post2omsb_p post2omsb_n
+ preelsb_p preelsb_n preolsb_p preolsb_n mainelsb_p mainelsb_n mainolsb_p mainolsb_n
+ postelsb_p postelsb_n postolsb_p postolsb_n post2elsb_p post2elsb_n post2olsb_p post2olsb_n
+ ck8_p ck8_n premsb_p premsb_n mainmsb_p mainmsb_n postmsb_p postmsb_n post2msb_p post2msb_n
+ prelsb_p prelsb_n mainlsb_p mainlsb_n postlsb_p postlsb_n post2lsb_p post2lsb_n
+ on_pre on_main on_post on_post2 vcc vss bias bias_vss

* -----------------------------------------------------------------------------
* Tail bias copy
* -----------------------------------------------------------------------------
* The global bias line sets a current against the bias cell's own ground,
* bias_vss, which is routed beside it. That current is mirrored into a diode
* on this block's vss, so a rise of the block's ground does not cut the tails
* through their gate bias. Every tail below hangs on the local line tail_bias,
* each mux's through its enable.

XM20  copy_mirror  bias         bias_vss  vss  sg13_hv_nmos w=20u l=0.5u ng=2  ; 0.2 mA, two tail units
XM21  copy_mirror  copy_mirror  vcc       vcc  sg13_hv_pmos w=20u l=1u   ng=2  ; 0.2 mA diode, long against Vds error
XM22  tail_bias    copy_mirror  vcc       vcc  sg13_hv_pmos w=60u l=1u   ng=6  ; three copies of XM21
XM23  tail_bias    tail_bias    vss       vss  sg13_hv_nmos w=60u l=0.5u ng=6  ; 0.6 mA diode at the tail density

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
* The ckbuf cell at 10 units, 0.72 V shift and 0.24 V swing, written out with
* numbers for the drawn block. It is kept as it was for six muxes: with eight
* clock pairs, 0.29 V of swing gained 0.14 ps of output edge at 125 C but put
* the switching pair at 0.40 V Vbc at fast, and 12 mA gained 0.45 ps for 2 mA
* and a tail wider than the column. Gate fingers are at most 10 um. The tail
* mirror reference XM8 is 100 um in 10 um fingers: the ckbuf cell's single
* 130 um finger carries about 27 % less current for its width, and the tail it
* sets there is the one the lane was tuned on.

* Vbe reference
XM10  gate_r  tail_bias vss    vss  sg13_hv_nmos w=20u   l=1u   ng=2    ; 0.1 mA
XM12  gate_r  gate_r    vcc    vcc  sg13_hv_pmos w=24u   l=0.5u ng=3    ; 0.1 mA diode, small gates for a fast start
XM4   gate_n  gate_r    vcc    vcc  sg13_hv_pmos w=24u   l=0.5u ng=3    ; 0.1 mA copy of XM12
XQ4   gate_n  gate_n    base   vss  npn13G2      Nx=1                   ; level shift for XQ5, as XQ5
XQ3   base    base      vss    vss  npn13G2      Nx=1                   ; replica at 0.1 mA, Vce = Vbe
XQ5   drain   gate_n    vbe    vss  npn13G2      Nx=1                   ; follower, 0.1 mA at typical
XR4   vbe     vss       vss         rppd         w=1u    l=29.5u        ; 7.9 k, 0.1 mA at a typical Vbe
XM5   drain   gate_p    vcc    vcc  sg13_hv_pmos w=24u   l=0.5u ng=3    ; XQ5's current and XM9's

* pMOS gate shift
XR5   drain   gate_p    vss         rppd         w=0.5u  l=9.6u         ; 5 k, 0.5 V at 0.1 mA
XM9   gate_p  tail_bias vss    vss  sg13_hv_nmos w=20u   l=1u   ng=2    ; 0.1 mA
XM11  tail_g  tail_bias vss    vss  sg13_hv_nmos w=200u  l=1u   ng=20   ; 10 x 0.1 mA, takes XM9's share out of the copy

* tail gate
XM7   tail_g  gate_p    vcc    vcc  sg13_hv_pmos w=240u  l=0.5u ng=24   ; ten copies of XM5
XM8   tail_g  tail_g    vss    vss  sg13_hv_nmos w=100u  l=0.5u ng=10   ; a tenth of the tail, fingers as XM1
XC1   tail_g  vss       cap_cmim                 w=20u   l=20u          ; holds the tail gate through the clock edges

* shift and loads
XR1   vcc     top       vss         rppd         w=20u   l=5.265u       ; 0.72 V shift at 10 mA
XR2   top     c8f_n     vss         rppd         w=20u   l=1.63u        ; 0.24 V swing at 10 mA
XR3   top     c8f_p     vss         rppd         w=20u   l=1.63u        ; 0.24 V swing at 10 mA
XC2   top     vcc       cap_cmim                 w=20u   l=20u  m=5     ; holds the high level through the edges

* switching pair
XQ1   c8f_n   ck8_p     tail   vss  npn13G2      Nx=10                  ; 1 mA per emitter, under ikf
XQ2   c8f_p   ck8_n     tail   vss  npn13G2      Nx=10                  ; 1 mA per emitter, under ikf

* tail
XM1   tail    tail_g    vss    vss  sg13_hv_nmos w=1000u l=0.5u ng=100  ; 10 mA, ten copies of XM8

* -----------------------------------------------------------------------------
* Final muxes
* -----------------------------------------------------------------------------

Xfinalpremsb  preemsb_p preemsb_n preomsb_p preomsb_n c8f_p c8f_n premsb_p premsb_n on_pre vcc vss tail_bias final_mux
Xfinalmainmsb  mainemsb_p mainemsb_n mainomsb_p mainomsb_n c8f_p c8f_n mainmsb_p mainmsb_n on_main vcc vss tail_bias final_mux
Xfinalpostmsb  postemsb_p postemsb_n postomsb_p postomsb_n c8f_p c8f_n postmsb_p postmsb_n on_post vcc vss tail_bias final_mux
Xfinalpost2msb  post2emsb_p post2emsb_n post2omsb_p post2omsb_n c8f_p c8f_n post2msb_p post2msb_n on_post2 vcc vss tail_bias final_mux
Xfinalprelsb  preelsb_p preelsb_n preolsb_p preolsb_n c8f_p c8f_n prelsb_p prelsb_n on_pre vcc vss tail_bias final_mux
Xfinalmainlsb  mainelsb_p mainelsb_n mainolsb_p mainolsb_n c8f_p c8f_n mainlsb_p mainlsb_n on_main vcc vss tail_bias final_mux
Xfinalpostlsb  postelsb_p postelsb_n postolsb_p postolsb_n c8f_p c8f_n postlsb_p postlsb_n on_post vcc vss tail_bias final_mux
Xfinalpost2lsb  post2elsb_p post2elsb_n post2olsb_p post2olsb_n c8f_p c8f_n post2lsb_p post2lsb_n on_post2 vcc vss tail_bias final_mux

.ends final_stage
