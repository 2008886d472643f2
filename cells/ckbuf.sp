* =============================================================================
* ckbuf.sp  bench clock to ECL lower-pair clock buffer
* =============================================================================

.subckt ckbuf ck_p ck_n o_p o_n vcc vss bias units=4

* level shift and loads
* The shared resistor carries the whole tail at all times, so it lowers the
* output common mode by 0.65 V without slowing the edges.
XR1   vcc    top    vss   rppd          w={units*2u} l=4.75u   ; 0.65 V at units x 1 mA
XR2   top    o_n    vss   rppd          w={units*2u} l=2.04u   ; 0.3 V swing at units x 1 mA
XR3   top    o_p    vss   rppd          w={units*2u} l=2.04u   ; 0.3 V swing at units x 1 mA

* switching pair
XQ1   o_n    ck_p   tail  vss  npn13G2  Nx={units}             ; 1 mA per emitter, under ikf
XQ2   o_p    ck_n   tail  vss  npn13G2  Nx={units}             ; 1 mA per emitter, under ikf

* tail
XM1   tail   bias   vss   vss  sg13_hv_nmos w={units*100u} l=0.5u ng={units*10} ; units x 1 mA mirror

.ends ckbuf
