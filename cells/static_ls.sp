* =============================================================================
* static_ls.sp  static level shifter, VDD logic to VCC
* =============================================================================

.subckt static_ls in vdd vcc vss out

* input inverter on VDD
XM1   inb  in   vdd  vdd  sg13_hv_pmos w=2u   l=0.5u   ; drives one gate, speed of no concern
XM2   inb  in   vss  vss  sg13_hv_nmos w=1u   l=0.5u   ; same as XM1

* pull-downs
XM3   outb in   vss  vss  sg13_hv_nmos w=8u   l=0.5u   ; overpowers XM5 at 1.14 V gate drive, cold ss
XM4   out  inb  vss  vss  sg13_hv_nmos w=8u   l=0.5u   ; same as XM3

* cross-coupled loads
XM5   outb out  vcc  vcc  sg13_hv_pmos w=0.5u l=2u     ; weak and long so the pull-downs win
XM6   out  outb vcc  vcc  sg13_hv_pmos w=0.5u l=2u     ; same as XM5

.ends static_ls
