* =============================================================================
* strongarm.sp  StrongARM comparator on VCC, output on VDD
* =============================================================================
* q is asserted when inp is above inn at the rising clock edge and held
* until the next one.

.subckt strongarm inp inn clk q vdd vcc vss

* clock up to VCC
Xls1  clk   vdd   vcc  vss  clk_ls  static_ls
XM1   clk_b  clk_ls vcc vcc  sg13_hv_pmos w=2u   l=0.5u   ; buffers the weak level shifter
XM2   clk_b  clk_ls vss vss  sg13_hv_nmos w=1u   l=0.5u   ; same as XM1
XM3   clk_hv clk_b  vcc vcc  sg13_hv_pmos w=8u   l=0.5u   ; drives the tail and four precharge gates
XM4   clk_hv clk_b  vss vss  sg13_hv_nmos w=4u   l=0.5u   ; same as XM3

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* The nMOS pair works because both inputs sit within 0.4 V of VCC, well
* above its threshold plus the tail's drop.

XM5   tail   clk_hv vss   vss  sg13_hv_nmos w=8u l=0.5u    ; fast evaluation, twice the pair width
XM6   xa     inp    tail  vss  sg13_hv_nmos w=4u l=1u      ; 4 um2 for an offset sigma near 5 mV
XM7   xb     inn    tail  vss  sg13_hv_nmos w=4u l=1u      ; same as XM6
XM8   oa     ob     xa    vss  sg13_hv_nmos w=2u l=0.5u    ; regeneration, half the pair width
XM9   ob     oa     xb    vss  sg13_hv_nmos w=2u l=0.5u    ; same as XM8
XM10  oa     ob     vcc   vcc  sg13_hv_pmos w=2u l=0.5u    ; regeneration
XM11  ob     oa     vcc   vcc  sg13_hv_pmos w=2u l=0.5u    ; same as XM10

* precharge
XM12  oa     clk_hv vcc   vcc  sg13_hv_pmos w=1u l=0.5u    ; resets within a few ns
XM13  ob     clk_hv vcc   vcc  sg13_hv_pmos w=1u l=0.5u    ; same as XM12
XM14  xa     clk_hv vcc   vcc  sg13_hv_pmos w=1u l=0.5u    ; clears the pair's drains, less memory
XM15  xb     clk_hv vcc   vcc  sg13_hv_pmos w=1u l=0.5u    ; same as XM14

* ---------------------------------------------------------------------------
* Output on VDD
* ---------------------------------------------------------------------------
* The inverters run on VDD with VCC-level gates, so they are sg13_hv. Their
* pMOS stays off with its gate above its source.

XM16  sa     oa     vdd   vdd  sg13_hv_pmos w=2u l=0.5u    ; light load on oa keeps the latch balanced
XM17  sa     oa     vss   vss  sg13_hv_nmos w=1u l=0.5u    ; same as XM16
XM18  sb     ob     vdd   vdd  sg13_hv_pmos w=2u l=0.5u    ; same as XM16
XM19  sb     ob     vss   vss  sg13_hv_nmos w=1u l=0.5u    ; same as XM16

* set-reset latch, NOR pair
XM20  q1     qb     vdd   vdd  sg13_lv_pmos w=2u l=0.13u   ; series pMOS of the NOR
XM21  q      sb     q1    vdd  sg13_lv_pmos w=2u l=0.13u   ; same as XM20
XM22  q      sb     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; sets q low when inn wins
XM23  q      qb     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; same as XM22
XM24  qb1    q      vdd   vdd  sg13_lv_pmos w=2u l=0.13u   ; same as XM20
XM25  qb     sa     qb1   vdd  sg13_lv_pmos w=2u l=0.13u   ; same as XM20
XM26  qb     sa     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; sets q high when inp wins
XM27  qb     q      vss   vss  sg13_lv_nmos w=0.5u l=0.13u ; same as XM22

.ends strongarm
