* =============================================================================
* driver.sp  tap streams to the pads through predrivers and slices
* =============================================================================

* corner header, copied into the run folder as corner.spice
.include corner.spice
.include ../cells/bias.sp
.include ../cells/static_ls.sp
.include ../cells/trim_dac.sp
.include ../cells/predriver.sp
.include ../cells/driver_slice.sp
.include ../cells/pad_esd.sp

.param map = 0
.param ui  = 62.5p

* =============================================================================
* Tap streams
* =============================================================================
* One 16-symbol pattern holds every PAM4 transition once. The pre stream
* leads main by one UI and post trails it by one, like the tap chains. Ramps
* are 30 ps end to end, 18 ps 20-80%.

.subckt msb_bits a b params: delay=0
V1 a b PWL(0p -0.15 32.5p -0.15 62.5p -0.15 95p -0.15 125p -0.15 157.5p -0.15
+ 187.5p -0.15 220p -0.15 250p 0.15 282.5p 0.15 312.5p -0.15 345p -0.15
+ 375p 0.15 407.5p 0.15 437.5p -0.15 470p -0.15 500p -0.15 532.5p -0.15
+ 562.5p 0.15 595p 0.15 625p -0.15 657.5p -0.15 687.5p 0.15 720p 0.15
+ 750p 0.15 782.5p 0.15 812.5p 0.15 845p 0.15 875p 0.15 907.5p 0.15
+ 937.5p 0.15 970p 0.15 1000p -0.15) r=0 td={delay}
.ends msb_bits

.subckt lsb_bits a b params: delay=0
V1 a b PWL(0p -0.15 32.5p -0.15 62.5p -0.15 95p -0.15 125p 0.15 157.5p 0.15
+ 187.5p -0.15 220p -0.15 250p -0.15 282.5p -0.15 312.5p -0.15 345p -0.15
+ 375p 0.15 407.5p 0.15 437.5p 0.15 470p 0.15 500p 0.15 532.5p 0.15
+ 562.5p -0.15 595p -0.15 625p 0.15 657.5p 0.15 687.5p 0.15 720p 0.15
+ 750p -0.15 782.5p -0.15 812.5p -0.15 845p -0.15 875p 0.15 907.5p 0.15
+ 937.5p 0.15 970p 0.15 1000p -0.15) r=0 td={delay}
.ends lsb_bits

* final mux stand-in, 50 ohm a side around VCC - 0.25 V
.subckt msb_source p n ref vss params: delay=0
Xp   sp   ref  msb_bits delay={delay}
Xn   ref  sn   msb_bits delay={delay}
Rp   sp   p    50
Rn   sn   n    50
Cwp  p    vss  150f   ; wire load estimate
Cwn  n    vss  150f   ; wire load estimate
.ends msb_source

.subckt lsb_source p n ref vss params: delay=0
Xp   sp   ref  lsb_bits delay={delay}
Xn   ref  sn   lsb_bits delay={delay}
Rp   sp   p    50
Rn   sn   n    50
Cwp  p    vss  150f   ; wire load estimate
Cwn  n    vss  150f   ; wire load estimate
.ends lsb_source

* =============================================================================
* One slice with its tap selection
* =============================================================================
* A register bit is a CMOS output, modelled as 1 kohm to its rail.

.subckt tx_slice mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n
+ lpre_p lpre_n lmain_p lmain_n lpost_p lpost_n out_p out_n
+ nbias itail_l vcc vdd vss params: tap=2

* register bits
Rh0  vdd  r0   {tap==0 ? 1k : 1e9}
Rl0  r0   vss  {tap==0 ? 1e9 : 1k}
Rh1  vdd  r1   {tap==1 ? 1k : 1e9}
Rl1  r1   vss  {tap==1 ? 1e9 : 1k}
Rh2  vdd  r2   {tap==2 ? 1k : 1e9}
Rl2  r2   vss  {tap==2 ? 1e9 : 1k}
Rh3  vdd  r3   {tap==3 ? 1k : 1e9}
Rl3  r3   vss  {tap==3 ? 1e9 : 1k}
Rh4  vdd  r4   {tap==4 ? 1k : 1e9}
Rl4  r4   vss  {tap==4 ? 1e9 : 1k}
Rh5  vdd  r5   {tap==5 ? 1k : 1e9}
Rl5  r5   vss  {tap==5 ? 1e9 : 1k}

* enables
Xls0 r0 vdd vcc vss en0 static_ls
Xls1 r1 vdd vcc vss en1 static_ls
Xls2 r2 vdd vcc vss en2 static_ls
Xls3 r3 vdd vcc vss en3 static_ls
Xls4 r4 vdd vcc vss en4 static_ls
Xls5 r5 vdd vcc vss en5 static_ls

* predrivers and output
Xpm  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n en0 en1 en2 en3 en4 en5
+    dmp dmn vcc vss nbias predriver
Xpl  lpre_p lpre_n lmain_p lmain_n lpost_p lpost_n en0 en1 en2 en3 en4 en5
+    dlp dln vcc vss nbias predriver
Xdrv dmp dmn dlp dln out_p out_n nbias itail_l vcc vss driver_slice

.ends tx_slice

* =============================================================================
* Package, supplies and bias
* =============================================================================

Vcc    vcc_pkg  0        {vcc}
Lcc    vcc_pkg  vcc_l    0.8n
Rcc    vcc_l    vcc      0.8
Vdd    vdd_pkg  0        {vdd}
Ldd    vdd_pkg  vdd_l    0.8n
Rdd    vdd_l    vdd      0.8
Lss    0        vss_l    0.2n
Rss    vss_l    vss      0.2

* on-die decap
XCd1   vcc  vss  cap_cmim w=30u l=30u m=200   ; 270 pF, package resonance near 340 MHz
XCd2   vdd  vss  cap_cmim w=30u l=30u m=40    ; 54 pF, register bits only

* reference current
Iref   vcc   iref  100u
Rref   vcc   iref  1meg
Xbias  iref  nbias bias_ready vcc vdd vss bias

* trim code 32
Rq0    q0   vss  1k
Rq1    q1   vss  1k
Rq2    q2   vss  1k
Rq3    q3   vss  1k
Rq4    q4   vss  1k
Rq5    vdd  q5   1k
Xlq0   q0 vdd vcc vss code0 static_ls
Xlq1   q1 vdd vcc vss code1 static_ls
Xlq2   q2 vdd vcc vss code2 static_ls
Xlq3   q3 vdd vcc vss code3 static_ls
Xlq4   q4 vdd vcc vss code4 static_ls
Xlq5   q5 vdd vcc vss code5 static_ls
Xdac   code0 code1 code2 code3 code4 code5 itail_l nbias vcc vss trim_dac

* =============================================================================
* Tap sources
* =============================================================================

Vref   tref  vcc   -0.25
Xmpre  mpre_p  mpre_n  tref vss msb_source delay=0
Xmmain mmain_p mmain_n tref vss msb_source delay={ui}
Xmpost mpost_p mpost_n tref vss msb_source delay={2*ui}
Xlpre  lpre_p  lpre_n  tref vss lsb_source delay=0
Xlmain lmain_p lmain_n tref vss lsb_source delay={ui}
Xlpost lpost_p lpost_n tref vss lsb_source delay={2*ui}

* =============================================================================
* Slices
* =============================================================================
* tap index 0 pre+, 1 pre-, 2 main+, 3 main-, 4 post+, 5 post-; map 1 puts
* slice 1 on pre- and slices 14 to 16 on post-

.param tap1  = {map==0 ? 2 : 1}
.param tap14 = {map==0 ? 2 : 5}

Xs1  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap={tap1}
Xs2  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs3  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs4  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs5  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs6  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs7  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs8  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs9  mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs10 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs11 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs12 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs13 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap=2
Xs14 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap={tap14}
Xs15 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap={tap14}
Xs16 mpre_p mpre_n mmain_p mmain_n mpost_p mpost_n lpre_p lpre_n lmain_p lmain_n
+    lpost_p lpost_n padp padn nbias itail_l vcc vdd vss tx_slice tap={tap14}

* =============================================================================
* Pads and far end
* =============================================================================

Xpadp  padp  vcc  vss  pad_esd
Xpadn  padn  vcc  vss  pad_esd
Cwbp   padp  vss  15f   ; wire load estimate
Cwbn   padn  vss  15f   ; wire load estimate
Vtt    vtt   0    {vcc}
Rfp    padp  vtt  50
Rfn    padn  vtt  50

* pad capacitance probe at the output common mode
Vpc    pcm   vcc   dc -0.3
Vpa    pprobe pcm  dc 0 ac 1
Xpadt  pprobe vcc vss pad_esd

* =============================================================================
* Known-answer waveforms for the level code
* =============================================================================
* Levels -300, -120, 100, 300 mV and the mirror -300, -100, 120, 300 mV both
* give RLM 0.8, once through ES1 and once through ES2. The third never shows
* level 2 and must be refused.

Vka ka 0 PWL(0p -0.3 32.5p -0.3 62.5p -0.3 95p -0.3 125p -0.12 157.5p -0.12
+ 187.5p -0.3 220p -0.3 250p 0.1 282.5p 0.1 312.5p -0.3 345p -0.3 375p 0.3
+ 407.5p 0.3 437.5p -0.12 470p -0.12 500p -0.12 532.5p -0.12 562.5p 0.1
+ 595p 0.1 625p -0.12 657.5p -0.12 687.5p 0.3 720p 0.3 750p 0.1 782.5p 0.1
+ 812.5p 0.1 845p 0.1 875p 0.3 907.5p 0.3 937.5p 0.3 970p 0.3 1000p -0.3)
+ r=0 td={ui}
Vkb kb 0 PWL(0p -0.3 32.5p -0.3 62.5p -0.3 95p -0.3 125p -0.1 157.5p -0.1
+ 187.5p -0.3 220p -0.3 250p 0.12 282.5p 0.12 312.5p -0.3 345p -0.3 375p 0.3
+ 407.5p 0.3 437.5p -0.1 470p -0.1 500p -0.1 532.5p -0.1 562.5p 0.12
+ 595p 0.12 625p -0.1 657.5p -0.1 687.5p 0.3 720p 0.3 750p 0.12 782.5p 0.12
+ 812.5p 0.12 845p 0.12 875p 0.3 907.5p 0.3 937.5p 0.3 970p 0.3 1000p -0.3)
+ r=0 td={ui}
Vkm km 0 PWL(0p -0.3 32.5p -0.3 62.5p -0.3 95p -0.3 125p -0.12 157.5p -0.12
+ 187.5p -0.3 220p -0.3 250p -0.12 282.5p -0.12 312.5p -0.3 345p -0.3 375p 0.3
+ 407.5p 0.3 437.5p -0.12 470p -0.12 500p -0.12 532.5p -0.12 562.5p -0.12
+ 595p -0.12 625p -0.12 657.5p -0.12 687.5p 0.3 720p 0.3 750p -0.12
+ 782.5p -0.12 812.5p -0.12 845p -0.12 875p 0.3 907.5p 0.3 937.5p 0.3
+ 970p 0.3 1000p -0.3) r=0 td={ui}
Rka ka 0 1meg
Rkb kb 0 1meg
Rkm km 0 1meg

.control
.include driver_measure.sp
.endc

.end
