* =============================================================================
* replica.sp  driver slice replica with rppd ladder for trim
* =============================================================================
* The bases are wired to the trim state, MSB current in out_p and LSB current
* in out_n. The ladder midpoint then sits half the MSB step below VCC and
* matches out_n when the LSB current is exactly half the MSB current.

.subckt replica swap inp inn out_p out_n mid vdd vcc vss itail_m itail_l

* load, 16 times the pad's
XR1   vcc   out_p  vss  rsil  w=1u   l=92.5u     ; same leg as the slice's back-termination
XR2   vcc   out_n  vss  rsil  w=1u   l=92.5u     ; same as XR1
XR3   vcc   out_p  vss  rppd  w=2u   l=5.91u     ; 800 ohm, 16 times the 50 ohm far end
XR4   vcc   out_n  vss  rppd  w=2u   l=5.91u     ; same as XR3

* ladder
* The out_n ladder is never tapped. It keeps both loads equal so the replica
* reads the same with the data either way.
XR5   vcc   mid    vss  rppd  w=1u   l=192.8u    ; 50 kohm, 100 kohm draws 3 uA, under 1% of the LSB current
XR6   mid   out_p  vss  rppd  w=1u   l=192.8u    ; same as XR5, the halves must match
XR7   vcc   dummy  vss  rppd  w=1u   l=192.8u    ; same as XR5
XR8   dummy out_n  vss  rppd  w=1u   l=192.8u    ; same as XR5

* MSB pair
XQ1   out_p  high  em   vss  npn13G2 Nx=1       ; same device as the slice
XQ2   out_n  low   em   vss  npn13G2 Nx=1       ; same as XQ1

* LSB pair
XQ3   out_p  low   el   vss  npn13G2 Nx=1       ; same device as the slice
XQ4   out_n  high  el   vss  npn13G2 Nx=1       ; same as XQ3

* tails
* Each tail has the slice's W/L at three times the length, nine times the
* area. With the slice's own devices their mismatch against the mean of 16
* slices moved the trimmed pad ratio by up to 5 % in eight samples. Both share
* the longer length, so their ratio still tracks the slices'.
XM1   em   itail_m  vss  vss  sg13_hv_nmos w=264u l=1.5u ng=8  ; 0.88 mA, W/L of the slice's MSB tail
XM2   el   itail_l  vss  vss  sg13_hv_nmos w=132u l=1.5u ng=4  ; trim DAC line, W/L of the slice's LSB tail

* ---------------------------------------------------------------------------
* Base levels
* ---------------------------------------------------------------------------
* The high level is the predriver's, VCC - 0.24 V, from an rppd string on a
* bias tail so that it tracks the predriver's own loads and the tails see
* the same Vds. The low level sits 0.6 V below VCC, not the predriver's
* 0.4 V. With 0.2 V an off device passes about 1.6 % of its pair's current
* at 125 C, which in the replica lands on the other output and moved the
* trim by 5 codes.

XR9   vcc   high   vss  rppd  w=0.5u l=3.6u      ; 0.24 V at the 110 uA that the tail gives
XR10  high  low    vss  rppd  w=0.5u l=6.0u      ; 0.4 V more, an off device passes under 1e-4
XM3   low   itail_m vss vss  sg13_hv_nmos w=10u l=0.5u        ; 100 uA, one bias unit

* ---------------------------------------------------------------------------
* Comparator input exchange
* ---------------------------------------------------------------------------
* The filter capacitors hold the inputs against the comparator's kickback.
* Each filter sees 25 kohm, so both recover alike. With out_n's 355 ohm on
* one filter and the ladder midpoint on the other, the kickback left a
* difference of 1 to 2 mV during the decision that follows the exchange and
* does not cancel.

XC1   mid    vss  cap_cmim w=26u l=26u             ; 1 pF, 25 ns with the ladder
XR11  out_n  lsb  vss  rppd  w=1u   l=96.4u        ; 25 kohm, as the ladder midpoint
XC2   lsb    vss  cap_cmim w=26u l=26u             ; same as XC1
XM4   inp    swap_hv  lsb    vcc  sg13_hv_pmos w=2u l=0.5u   ; pMOS passes levels near VCC
XM5   inn    swap_hv  mid    vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM4
XM6   inp    swap_nb  mid    vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM4
XM7   inn    swap_nb  lsb    vcc  sg13_hv_pmos w=2u l=0.5u   ; same as XM4

* ---------------------------------------------------------------------------
* Exchange control
* ---------------------------------------------------------------------------

Xls1  swap  vdd  vcc  vss  swap_hv static_ls
XM8   swap_nb swap_hv vcc  vcc  sg13_hv_pmos w=1u   l=0.5u   ; static, drives two gates
XM9   swap_nb swap_hv vss  vss  sg13_hv_nmos w=0.5u l=0.5u   ; same as XM8

.ends replica
