npn stress two-level case
* =============================================================================
* npn_stress_top.sp  sources fixing every npn13G2 terminal
* =============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include npn_stress_cells.sp
.temp 25

VC1  c1  0  PWL(0 1.0 1n 1.3)
VC2  c2  0  0.95
VB1  b1  0  0.85
VB2  b2  0  0.86
XA   c1  c2  b1  b2  0  stress_stage

.end
