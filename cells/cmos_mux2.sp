* =============================================================================
* cmos_mux2.sp  retimed sg13_lv 2:1 mux at VDD
* =============================================================================

.subckt cmos_latch d q en enb vdd vss

* clocked input inverter
XM1   up     d      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; stacked pair, 2x nmos for equal edges
XM2   x      enb    up     vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; clock device next to x limits charge sharing
XM3   x      en     dn     vss  sg13_lv_nmos w=0.3u  l=0.13u  ; clock device next to x limits charge sharing
XM4   dn     d      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u  ; stacked pair, light input load

* output inverter
XM5   q      x      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u  ; drives one latch or selector input
XM6   q      x      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u  ; drives one latch or selector input

* keeper, on while opaque
XM7   ku     q      vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u  ; minimum, input stage wins on opening
XM8   x      en     ku     vdd  sg13_lv_pmos w=0.15u l=0.13u  ; minimum, input stage wins on opening
XM9   x      enb    kd     vss  sg13_lv_nmos w=0.15u l=0.13u  ; minimum, input stage wins on opening
XM10  kd     q      vss    vss  sg13_lv_nmos w=0.15u l=0.13u  ; minimum, input stage wins on opening

.ends cmos_latch

.subckt cmos_mux2 d0 d1 ck ckb q vdd vss drive=1

* first input flip-flop
Xmaster0  d0  m0  ckb  ck   vdd  vss  cmos_latch
Xslave0   m0  a   ck   ckb  vdd  vss  cmos_latch

* second input flip-flop and half-period latch
Xmaster1  d1  m1  ckb  ck   vdd  vss  cmos_latch
Xslave1   m1  b1  ck   ckb  vdd  vss  cmos_latch
Xdelay1   b1  b   ckb  ck   vdd  vss  cmos_latch

* selector, a while ck low
* Both inputs are taken at the same rising edge, so d0 leaves first, in the
* low half that follows, and d1 in the high half after it.
XM1   ua     a      vdd    vdd  sg13_lv_pmos w={drive*1.2u} l=0.13u  ; stacked pair, drives the output inverter
XM2   y      ck     ua     vdd  sg13_lv_pmos w={drive*1.2u} l=0.13u  ; clock device next to y
XM3   y      ckb    da     vss  sg13_lv_nmos w={drive*0.6u} l=0.13u  ; clock device next to y
XM4   da     a      vss    vss  sg13_lv_nmos w={drive*0.6u} l=0.13u  ; stacked pair, drives the output inverter

* selector, b while ck high
XM5   ub     b      vdd    vdd  sg13_lv_pmos w={drive*1.2u} l=0.13u  ; same as XM1
XM6   y      ckb    ub     vdd  sg13_lv_pmos w={drive*1.2u} l=0.13u  ; same as XM2
XM7   y      ck     db     vss  sg13_lv_nmos w={drive*0.6u} l=0.13u  ; same as XM3
XM8   db     b      vss    vss  sg13_lv_nmos w={drive*0.6u} l=0.13u  ; same as XM4

* output inverter
XM9   q      y      vdd    vdd  sg13_lv_pmos w={drive*2.4u} l=0.13u  ; pmos 2.4x nmos for equal rise and fall
XM10  q      y      vss    vss  sg13_lv_nmos w={drive*1u}   l=0.13u  ; drive 1 feeds one latch, 5 the line

.ends cmos_mux2
