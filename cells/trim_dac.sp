* =============================================================================
* trim_dac.sp  6-bit LSB tail current DAC, 75 percent fixed
* =============================================================================
* Code 32 puts 128 pMOS units, 0.44 mA by ratio, into the diode, and every
* LSB tail on itail_l mirrors it 1:1. One unit is one step, the 110 uA
* reference over 32, 3.44 uA.

.subckt trim_dac code0 code1 code2 code3 code4 code5 itail_l bias vcc vss

* reference into the pMOS mirror
XM1   pg   bias  vss  vss  sg13_hv_nmos w=11u l=0.5u          ; 110 uA, 1.1 bias units
XM2   pg   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=32      ; 32 units of 3.44 uA, small gates settle in 8 ns

* fixed part
XM3   itail_l pg vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=96      ; 330 uA, 75 percent of 0.44 mA

* binary part
XM4   s0   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=1       ; 3.44 uA
XM5   s1   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=2       ; 6.9 uA
XM6   s2   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=4       ; 13.8 uA
XM7   s3   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=8       ; 27.5 uA
XM8   s4   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=16      ; 55 uA
XM9   s5   pg    vcc  vcc  sg13_hv_pmos w=0.5u l=1u  m=32      ; 110 uA

* bit switches
XM10  s0   code0 itail_l vss sg13_hv_nmos w=2u l=0.5u         ; small drop at 3.44 uA
XM11  s1   code1 itail_l vss sg13_hv_nmos w=2u l=0.5u         ; same as XM10
XM12  s2   code2 itail_l vss sg13_hv_nmos w=2u l=0.5u         ; same as XM10
XM13  s3   code3 itail_l vss sg13_hv_nmos w=2u l=0.5u         ; same as XM10
XM14  s4   code4 itail_l vss sg13_hv_nmos w=4u l=0.5u         ; keeps the drop small at 55 uA
XM15  s5   code5 itail_l vss sg13_hv_nmos w=8u l=0.5u         ; keeps the drop small at 110 uA

* LSB tail unit
XM16  itail_l itail_l vss vss sg13_hv_nmos w=44u l=0.5u ng=4  ; same device as the slice's LSB tail

.ends trim_dac
