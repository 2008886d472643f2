* =============================================================================
* pad_esd.sp  output pad with kit ESD diodes
* =============================================================================
* The kit bondpad model is empty, so the pad's capacitance is the diodes'.
* Their series resistance sets the pad voltage in a zap, so the pad's 150 fF
* goes into diode area. A second diode to ground would bring the node to
* 152 fF, over the 150 fF that the channel and eye budgets assume, so the last
* 19 fF is a cap_cmim.

.subckt pad_esd pad vcc vss

* ESD diodes
XD1   vcc  pad  vss  diodevdd_2kv m=4   ; 2.1 ohm to VCC, 110 fF at the pad
XD2   vcc  pad  vss  diodevss_2kv m=1   ; 5.7 ohm to ground, 21 fF at the pad

* remainder
XC1   pad  vss  cap_cmim w=3.5u l=3.5u   ; 19 fF, node at 150 fF at the output common mode

.ends pad_esd
