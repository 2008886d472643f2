* =============================================================================
* pad_esd.sp  output pad with kit ESD diodes and fill capacitor
* =============================================================================
* The kit bondpad model is empty, so the pad's own capacitance is a cap_cmim
* sized to bring the node to 150 fF at the output common mode.

.subckt pad_esd pad vcc vss

* ESD clamps
XD1   vcc  pad  vss  diodevdd_2kv   ; kit 2 kV diode to VCC, 27 fF at the pad
XD2   vcc  pad  vss  diodevss_2kv   ; kit 2 kV diode to ground, 21 fF at the pad

* pad capacitance
XC1   pad  vss  cap_cmim w=8.2u l=8.2u   ; 102 fF fills the diodes up to 150 fF

.ends pad_esd
