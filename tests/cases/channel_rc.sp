* =============================================================================
* channel_rc.sp  RC ladder stand-in channel for behavioural tests
* =============================================================================

.subckt channel_rc in_p in_n out_p out_n gnd
XP  in_p  out_p  gnd  channel_rc_side
XN  in_n  out_n  gnd  channel_rc_side
.ends channel_rc

* 18 ohm and 600 fF a side, 4.8 dB at 8 GHz between 40 and 50 ohm with the pads
.subckt channel_rc_side in out gnd
R1  in  n1   3
C1  n1  gnd  100f
R2  n1  n2   3
C2  n2  gnd  100f
R3  n2  n3   3
C3  n3  gnd  100f
R4  n3  n4   3
C4  n4  gnd  100f
R5  n4  n5   3
C5  n5  gnd  100f
R6  n5  out  3
C6  out gnd  100f
.ends channel_rc_side
