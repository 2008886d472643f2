* =============================================================================
* tap_chain.sp  half-rate pre, main, post and post2 latch chain
* =============================================================================

.subckt tap_chain e_p e_n o_p o_n ck_p ck_n
+ pre_e_p pre_e_n pre_o_p pre_o_n main_e_p main_e_n main_o_p main_o_n
+ post_e_p post_e_n post_o_p post_o_n post2_e_p post2_e_n post2_o_p post2_o_n vcc vss bias

* -----------------------------------------------------------------------------
* Capture
* -----------------------------------------------------------------------------
* E and O arrive together carrying symbols 2n and 2n+1. Both are captured at
* the rising clock edge, and O takes one extra latch so that it leaves after E.
* With the extra latch on the E side instead, O would leave first and every
* symbol pair would come out swapped.

XPREE   e_p          e_n          ck_n ck_p pre_e_p      pre_e_n      vcc vss bias ecl_latch  ; 0.8 mA default, open on clock low
XCAPO   o_p          o_n          ck_n ck_p o_capture_p  o_capture_n  vcc vss bias ecl_latch  ; 0.8 mA default, open on clock low
XPREO   o_capture_p  o_capture_n  ck_p ck_n pre_o_p      pre_o_n      vcc vss bias ecl_latch  ; 0.8 mA default, open on clock high

* -----------------------------------------------------------------------------
* Main, post and post2 taps
* -----------------------------------------------------------------------------
* Each step adds 1 UI and exchanges the E and O sides, so post2 leaves
* exactly 1 UI after post.

XMAINE  pre_o_p      pre_o_n      ck_n ck_p main_e_p     main_e_n     vcc vss bias ecl_latch  ; 0.8 mA default, open on clock low
XMAINO  pre_e_p      pre_e_n      ck_p ck_n main_o_p     main_o_n     vcc vss bias ecl_latch  ; 0.8 mA default, open on clock high
XPOSTE  main_o_p     main_o_n     ck_n ck_p post_e_p     post_e_n     vcc vss bias ecl_latch  ; 0.8 mA default, open on clock low
XPOSTO  main_e_p     main_e_n     ck_p ck_n post_o_p     post_o_n     vcc vss bias ecl_latch  ; 0.8 mA default, open on clock high
XPST2E  post_o_p     post_o_n     ck_n ck_p post2_e_p    post2_e_n    vcc vss bias ecl_latch  ; 0.8 mA default, open on clock low
XPST2O  post_e_p     post_e_n     ck_p ck_n post2_o_p    post2_o_n    vcc vss bias ecl_latch  ; 0.8 mA default, open on clock high

* -----------------------------------------------------------------------------
* Output delay
* -----------------------------------------------------------------------------
* Each latch opens on the edge that closes the latch it feeds, so that
* latch's hold is this one's clock-to-output delay. A capacitor across each
* output lengthens it, and the same one on every tap output keeps the four
* taps aligned at the final stage.

XCCAP   o_capture_p  o_capture_n  cap_cmim w=5.6u l=5.6u  ; about 48 fF, XPREO hold near 20 ps at fast
XCPREE  pre_e_p      pre_e_n      cap_cmim w=3.6u l=3.6u  ; about 20 fF, more costs the final stage its setup at slow
XCPREO  pre_o_p      pre_o_n      cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCMNE   main_e_p     main_e_n     cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCMNO   main_o_p     main_o_n     cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCPSE   post_e_p     post_e_n     cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCPSO   post_o_p     post_o_n     cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCP2E   post2_e_p    post2_e_n    cap_cmim w=3.6u l=3.6u  ; as XCPREE
XCP2O   post2_o_p    post2_o_n    cap_cmim w=3.6u l=3.6u  ; as XCPREE

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

CWCAPP  o_capture_p  vss  5f   ; wire load estimate
CWCAPN  o_capture_n  vss  5f   ; wire load estimate
CWPREEP pre_e_p      vss  20f  ; wire load estimate
CWPREEN pre_e_n      vss  20f  ; wire load estimate
CWPREOP pre_o_p      vss  20f  ; wire load estimate
CWPREON pre_o_n      vss  20f  ; wire load estimate
CWMNEP  main_e_p     vss  20f  ; wire load estimate
CWMNEN  main_e_n     vss  20f  ; wire load estimate
CWMNOP  main_o_p     vss  20f  ; wire load estimate
CWMNON  main_o_n     vss  20f  ; wire load estimate
CWPSEP  post_e_p     vss  20f  ; wire load estimate
CWPSEN  post_e_n     vss  20f  ; wire load estimate
CWPSOP  post_o_p     vss  20f  ; wire load estimate
CWPSON  post_o_n     vss  20f  ; wire load estimate
CWP2EP  post2_e_p    vss  20f  ; wire load estimate
CWP2EN  post2_e_n    vss  20f  ; wire load estimate
CWP2OP  post2_o_p    vss  20f  ; wire load estimate
CWP2ON  post2_o_n    vss  20f  ; wire load estimate

.ends tap_chain
