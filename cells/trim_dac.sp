* =============================================================================
* trim_dac.sp  6-bit LSB tail current DAC, 75 percent fixed
* =============================================================================
* Code 32 puts 128 pMOS units, 0.44 mA by ratio, into the diode, and every
* LSB tail on itail_l mirrors it 1:1. One unit is one step, the 110 uA
* reference over 32, 3.44 uA.

.subckt trim_dac code0 code1 code2 code3 code4 code5 itail_l bias vcc vss

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The cascode holds XM1's drain near the bias diode's level, its gate.
* Without it the drain sat on the pMOS diode, 0.5 V higher at fast, and the
* LSB tails ran 8 percent high there against 0.6 percent at slow. The wide
* pMOS units keep the cascode's headroom, but the 110 uA reference takes
* over 16 ns to charge their gates at power-up.

XM1   dref  bias  vss   vss  sg13_hv_nmos w=11u l=0.5u          ; 110 uA, 1.1 bias units
XM17  pg    casc  dref  vss  sg13_hv_nmos w=11u l=0.5u          ; cascode at XM1's density
XM2   pg    pg    vcc   vcc  sg13_hv_pmos w=2u l=1u  m=32       ; 32 units of 3.44 uA, wide for headroom over the cascode

* cascode gate, two diodes at XM1's density
XM18  cb    bias  vss   vss  sg13_hv_nmos w=1.4u l=0.5u         ; 14 uA, its own copy so no start-up is needed
XM19  cb    cb    vcc   vcc  sg13_hv_pmos w=2u l=1u  m=4        ; 14 uA diode
XM20  casc  cb    vcc   vcc  sg13_hv_pmos w=2u l=1u  m=4        ; 14 uA into the stack
XM21  casc  casc  stack vss  sg13_hv_nmos w=1.4u l=0.5u         ; sets the cascode's source near the bias diode
XM22  stack stack vss   vss  sg13_hv_nmos w=1.4u l=0.5u         ; one bias-diode drop

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

* fixed part
XM3   itail_l pg vcc  vcc  sg13_hv_pmos w=2u l=1u  m=96      ; 330 uA, 75 percent of 0.44 mA

* binary part
XM4   s0   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=1       ; 3.44 uA
XM5   s1   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=2       ; 6.9 uA
XM6   s2   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=4       ; 13.8 uA
XM7   s3   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=8       ; 27.5 uA
XM8   s4   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=16      ; 55 uA
XM9   s5   pg    vcc  vcc  sg13_hv_pmos w=2u l=1u  m=32      ; 110 uA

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
