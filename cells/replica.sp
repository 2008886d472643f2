* =============================================================================
* replica.sp  driver slice replica with rppd ladder for trim
* =============================================================================
* In trim m is high and l low, so the MSB current flows in out_n and the LSB
* current in out_p. The ladder midpoint then sits half the MSB step below VCC
* and matches out_p when the LSB current is exactly half the MSB current.

.subckt replica m l swap inp inn out_p out_n mid vdd vcc vss itail_m itail_l

* load, 16 times the pad's
XR1   vcc   out_p  vss  rsil  w=1u   l=92.5u     ; same leg as the slice's back-termination
XR2   vcc   out_n  vss  rsil  w=1u   l=92.5u     ; same as XR1
XR3   vcc   out_p  vss  rppd  w=2u   l=5.91u     ; 800 ohm, 16 times the 50 ohm far end
XR4   vcc   out_n  vss  rppd  w=2u   l=5.91u     ; same as XR3

* ladder
* The out_p ladder is never tapped. It keeps both loads equal so the replica
* reads the same with the data either way.
XR5   vcc   mid    vss  rppd  w=1u   l=192.8u    ; 50 kohm, 100 kohm draws 3 uA, under 1% of the LSB current
XR6   mid   out_n  vss  rppd  w=1u   l=192.8u    ; same as XR5, the halves must match
XR7   vcc   dummy  vss  rppd  w=1u   l=192.8u    ; same as XR5
XR8   dummy out_p  vss  rppd  w=1u   l=192.8u    ; same as XR5

* MSB pair
XQ1   out_n  m_p   em   vss  npn13G2 Nx=1       ; same device as the slice
XQ2   out_p  m_n   em   vss  npn13G2 Nx=1       ; same as XQ1

* LSB pair
XQ3   out_n  l_p   el   vss  npn13G2 Nx=1       ; same device as the slice
XQ4   out_p  l_n   el   vss  npn13G2 Nx=1       ; same as XQ3

* tails
XM1   em   itail_m  vss  vss  sg13_hv_nmos w=88u l=0.5u ng=8   ; 0.88 mA, same as the slice
XM2   el   itail_l  vss  vss  sg13_hv_nmos w=44u l=0.5u ng=4   ; trim DAC line, same as the slice

* ---------------------------------------------------------------------------
* Base levels
* ---------------------------------------------------------------------------
* The predriver's high and low levels, VCC - 0.2 V and VCC - 0.4 V, from an
* rppd string on a bias tail so that they track the predriver's own loads.

XR9   vcc   high   vss  rppd  w=0.5u l=3.0u      ; 0.2 V at the 110 uA that the tail gives
XR10  high  low    vss  rppd  w=0.5u l=3.0u      ; same as XR9
XM3   low   itail_m vss vss  sg13_hv_nmos w=10u l=0.5u        ; 100 uA, one bias unit

* data select, static
XM4   m_p   m_nb   high  vcc  sg13_hv_pmos w=2u l=0.5u        ; base current only
XM5   m_p   m_hv   low   vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM6   m_n   m_hv   high  vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM7   m_n   m_nb   low   vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM8   l_p   l_nb   high  vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM9   l_p   l_hv   low   vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM10  l_n   l_hv   high  vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4
XM11  l_n   l_nb   low   vcc  sg13_hv_pmos w=2u l=0.5u        ; same as XM4

* ---------------------------------------------------------------------------
* Comparator input exchange
* ---------------------------------------------------------------------------
* The filter capacitors hold the inputs against the comparator's kickback,
* which would otherwise land on the 25 kohm ladder midpoint.

XC1   mid    vss  cap_cmim w=26u l=26u             ; 1 pF, 25 ns with the ladder
XC2   out_p  vss  cap_cmim w=26u l=26u             ; same as XC1, equal kickback on both
XM12  inp    swap_hv  mid    vcc  sg13_hv_pmos w=2u l=0.5u   ; pMOS passes levels near VCC
XM13  inn    swap_hv  out_p  vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM12
XM14  inp    swap_nb  out_p  vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM12
XM15  inn    swap_nb  mid    vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM12

* ---------------------------------------------------------------------------
* Control levels
* ---------------------------------------------------------------------------

Xls1  m     vdd  vcc  vss  m_hv    static_ls
Xls2  l     vdd  vcc  vss  l_hv    static_ls
Xls3  swap  vdd  vcc  vss  swap_hv static_ls
XM16  m_nb    m_hv    vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; static, drives two gates
XM17  m_nb    m_hv    vss  vss  sg13_hv_nmos w=0.5u l=0.5u   ; same as XM16
XM18  l_nb    l_hv    vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; same as XM16
XM19  l_nb    l_hv    vss  vss  sg13_hv_nmos w=0.5u l=0.5u   ; same as XM16
XM20  swap_nb swap_hv vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; same as XM16
XM21  swap_nb swap_hv vss  vss  sg13_hv_nmos w=0.5u l=0.5u   ; same as XM16

.ends replica
