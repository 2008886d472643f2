* =============================================================================
* cmos_branch.sp  8:1 CMOS serialiser to one 2 Gb/s line
* =============================================================================

.subckt cmos_clock_split ck_in ck ckb vdd vss size=1

* input inverter
XM1   x      ck_in  vdd    vdd  sg13_lv_pmos w={size*4u} l=0.13u  ; drives the ckb load through XM5 and XM6
XM2   x      ck_in  vss    vss  sg13_lv_nmos w={size*2u} l=0.13u  ; drives the ckb load through XM5 and XM6

* true phase
XM3   ck     x      vdd    vdd  sg13_lv_pmos w={size*2u} l=0.13u  ; one mux of latch and selector clock gates
XM4   ck     x      vss    vss  sg13_lv_nmos w={size*1u} l=0.13u  ; one mux of latch and selector clock gates

* complement phase through a pass gate, which matches the delay of XM3 and XM4
XM5   x      vdd    ckb    vss  sg13_lv_nmos w={size*1u} l=0.13u  ; same resistance as XM4
XM6   x      vss    ckb    vdd  sg13_lv_pmos w={size*2u} l=0.13u  ; same resistance as XM3

.ends cmos_clock_split

.subckt cmos_branch d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g line vdd vss

* clock buffers
* Feed ck500 rising half a ck1g period after ck1g, and ck250 one ck1g period
* after ck500. Each stage then samples the middle of the window before it.
Xsplit250  ck250  c250  c250b  vdd  vss  cmos_clock_split size=4  ; four muxes
Xsplit500  ck500  c500  c500b  vdd  vss  cmos_clock_split size=2  ; two muxes
Xsplit1g   ck1g   c1g   c1gb   vdd  vss  cmos_clock_split size=4  ; line delay sets the crossing margin

* 250 MHz stage
Xmux04  d0  d4  c250  c250b  s04  vdd  vss  cmos_mux2
Xmux26  d2  d6  c250  c250b  s26  vdd  vss  cmos_mux2
Xmux15  d1  d5  c250  c250b  s15  vdd  vss  cmos_mux2
Xmux37  d3  d7  c250  c250b  s37  vdd  vss  cmos_mux2

* 500 MHz stage
Xmuxeven  s04  s26  c500  c500b  even  vdd  vss  cmos_mux2
Xmuxodd   s15  s37  c500  c500b  odd   vdd  vss  cmos_mux2

* 1 GHz stage
Xmuxline  even  odd  c1g  c1gb  line  vdd  vss  cmos_mux2 drive=5  ; under 80 ps into the level shifter

* wires
Cw250   c250   vss  20f   ; wire load estimate
Cw250b  c250b  vss  20f   ; wire load estimate
Cw500   c500   vss  10f   ; wire load estimate
Cw500b  c500b  vss  10f   ; wire load estimate
Cw1g    c1g    vss  5f    ; wire load estimate
Cw1gb   c1gb   vss  5f    ; wire load estimate
Cws04   s04    vss  5f    ; wire load estimate
Cws26   s26    vss  5f    ; wire load estimate
Cws15   s15    vss  5f    ; wire load estimate
Cws37   s37    vss  5f    ; wire load estimate
Cweven  even   vss  5f    ; wire load estimate
Cwodd   odd    vss  5f    ; wire load estimate
Cwline  line   vss  20f   ; wire load estimate

.ends cmos_branch
