* =============================================================================
* predriver.sp  four-tap and sign selector feeding one driver input
* =============================================================================
* Enable 2 tap + sign selects tap pre, main, post or post2 (0 to 3), sign
* 1 for minus. Exactly one enable is high in use. A disabled pair keeps its
* bases on the 16 GBd nets, so nothing switches in series with the data.
* Each emitter node has a keeper of about 0.5 uA so that a disabled pair
* sits at a defined level instead of floating on leakage, which is
* femtoamperes at -40 C.

.subckt predriver pre_p pre_n main_p main_n post_p post_n post2_p post2_n
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d_p d_n vcc vss bias

* loads
* The swing is 0.14 V, smaller than the ECL swings, because at 125 C both
* pairs keep the device rule only in a narrow window. The input pairs need
* the low level within Vbe - 0.4 V of the final mux's high level, about
* VCC - 0.45 V, and the driver pairs need the high level at least 0.27 V
* down from VCC when rsil is at its highest. Both drops grow about 12 % with
* wcs rppd at 125 C. The driver's MSB pair is then not fully switched, and
* its step loses about 1 % more than the LSB step, which the trim does not
* see.
XR1   vcc  top  vss  rppd w=2u l=1.99u   ; 300 ohm, 0.24 V shift keeps the driver pairs over 0.4 V Vce at 125 C
XR2   top  d_p  vss  rppd w=2u l=1.16u   ; 175 ohm, 0.14 V swing at 0.8 mA keeps the input pairs under 0.4 V Vbc
XR3   top  d_n  vss  rppd w=2u l=1.16u   ; same as XR2

* pre plus and minus
XQ1   d_n  pre_p  e0  vss  npn13G2 Nx=1   ; 0.8 mA, smallest collector load
XQ2   d_p  pre_n  e0  vss  npn13G2 Nx=1   ; same as XQ1
XQ3   d_p  pre_p  e1  vss  npn13G2 Nx=1   ; inputs exchanged for the minus sign
XQ4   d_n  pre_n  e1  vss  npn13G2 Nx=1   ; same as XQ3

* main plus and minus
XQ5   d_n  main_p e2  vss  npn13G2 Nx=1   ; same as XQ1
XQ6   d_p  main_n e2  vss  npn13G2 Nx=1   ; same as XQ1
XQ7   d_p  main_p e3  vss  npn13G2 Nx=1   ; same as XQ3
XQ8   d_n  main_n e3  vss  npn13G2 Nx=1   ; same as XQ3

* post plus and minus
XQ9   d_n  post_p e4  vss  npn13G2 Nx=1   ; same as XQ1
XQ10  d_p  post_n e4  vss  npn13G2 Nx=1   ; same as XQ1
XQ11  d_p  post_p e5  vss  npn13G2 Nx=1   ; same as XQ3
XQ12  d_n  post_n e5  vss  npn13G2 Nx=1   ; same as XQ3

* post2 plus and minus
XQ13  d_n  post2_p e6 vss  npn13G2 Nx=1   ; same as XQ1
XQ14  d_p  post2_n e6 vss  npn13G2 Nx=1   ; same as XQ1
XQ15  d_p  post2_p e7 vss  npn13G2 Nx=1   ; same as XQ3
XQ16  d_n  post2_n e7 vss  npn13G2 Nx=1   ; same as XQ3

* tail switches
XM1   e0  en0  t0  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; about 30 mV at 0.8 mA with VCC on the gate
XM2   e1  en1  t1  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM3   e2  en2  t2  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM4   e3  en3  t3  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM5   e4  en4  t4  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM6   e5  en5  t5  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM19  e6  en6  t6  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1
XM20  e7  en7  t7  vss  sg13_hv_nmos w=40u l=0.5u ng=4   ; same as XM1

* tails
XM7   t0  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; 0.8 mA, 8 bias units
XM8   t1  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM9   t2  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM10  t3  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM11  t4  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM12  t5  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM21  t6  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7
XM22  t7  bias vss  vss  sg13_hv_nmos w=80u l=0.5u ng=8  ; same as XM7

* emitter keepers
XM13  e0  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; about 0.5 uA, long so it stays small
XM14  e1  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM15  e2  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM16  e3  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM17  e4  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM18  e5  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM23  e6  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13
XM24  e7  bias vss  vss  sg13_hv_nmos w=0.5u l=5u        ; same as XM13

.ends predriver
