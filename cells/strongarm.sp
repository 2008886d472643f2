* =============================================================================
* strongarm.sp  StrongARM comparator on VCC, output on VDD
* =============================================================================
* q is asserted when inp is above inn at the rising clock edge and held
* until the next one.

.subckt strongarm inp inn clk q vdd vcc vss

* ---------------------------------------------------------------------------
* Clock up to VCC
* ---------------------------------------------------------------------------
* The register level shifter, static_ls, took 2.8 ns to rise at fast and
* left too little of the 4 ns evaluation phase, so the clock has its own
* shifter with short loads.

XM28  clk_i  clk    vdd  vdd  sg13_hv_pmos w=2u   l=0.5u   ; input inverter on VDD
XM29  clk_i  clk    vss  vss  sg13_hv_nmos w=1u   l=0.5u   ; same as XM28
XM30  clk_x  clk    vss  vss  sg13_hv_nmos w=10u  l=0.5u   ; overpowers XM32 at 1.14 V gate drive
XM31  clk_ls clk_i  vss  vss  sg13_hv_nmos w=10u  l=0.5u   ; same as XM30
XM32  clk_x  clk_ls vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; cross-coupled load
XM33  clk_ls clk_x  vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; same as XM32
XM1   clk_b  clk_ls vcc  vcc  sg13_hv_pmos w=6u   l=0.5u   ; buffers the shifter, drives XM3 and XM4
XM2   clk_b  clk_ls vss  vss  sg13_hv_nmos w=3u   l=0.5u   ; same as XM1
XM3   clk_hv clk_b  vcc  vcc  sg13_hv_pmos w=24u  l=0.5u   ; drives the tail and 128 um2 of precharge gates
XM4   clk_hv clk_b  vss  vss  sg13_hv_nmos w=12u  l=0.5u   ; same as XM3

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* The nMOS pair works because both inputs sit within 0.4 V of VCC, well
* above its threshold plus the tail's drop. Every device on a latch node
* adds its threshold mismatch to the offset, so the latch and precharge
* devices are sized for area as well as the pair. The kit also draws each
* device's length with a fixed 3 nm sigma, and at the start of a decision
* the pair runs at over 1 V of overdrive, where that sets a current
* mismatch of several mV. The pair is therefore 4 um long. A decision on
* 0.1 mV takes up to 9 ns, and the trim loop clocks for 32 ns.

XM5   tail   clk_hv vss   vss  sg13_hv_nmos w=16u l=0.5u   ; fast evaluation, twice the pair width
XM6   xa     inp    tail  vss  sg13_hv_nmos w=16u l=4u     ; 64 um2, long against the kit's length mismatch
XM7   xb     inn    tail  vss  sg13_hv_nmos w=16u l=4u     ; same as XM6
XM8   oa     ob     xa    vss  sg13_hv_nmos w=16u l=1u      ; 16 um2, the largest share of the offset at 4 um2
XM9   ob     oa     xb    vss  sg13_hv_nmos w=16u l=1u      ; same as XM8
XM10  oa     ob     vcc   vcc  sg13_hv_pmos w=16u l=1u      ; 16 um2, as XM8
XM11  ob     oa     vcc   vcc  sg13_hv_pmos w=16u l=1u      ; same as XM10

* precharge
XM12  oa     clk_hv vcc   vcc  sg13_hv_pmos w=16u l=2u      ; 32 um2, a mismatched turn-off unbalances the start
XM13  ob     clk_hv vcc   vcc  sg13_hv_pmos w=16u l=2u      ; same as XM12
XM14  xa     clk_hv vcc   vcc  sg13_hv_pmos w=16u l=2u      ; clears the pair's drains, sized as XM12
XM15  xb     clk_hv vcc   vcc  sg13_hv_pmos w=16u l=2u      ; same as XM14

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
