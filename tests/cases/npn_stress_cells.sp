* =============================================================================
* npn_stress_cells.sp  two-level npn13G2 cells for the stress test
* =============================================================================

.subckt stress_pair c1 c2 b1 b2 tail vss
XQ1  c1       b1  tail     vss  npn13G2 Nx=1
XQ2  c2       b2  emitter  vss  npn13G2 Nx=1
VE   emitter  tail  0
.ends stress_pair

.subckt stress_stage c1 c2 b1 b2 vss
X1   c1  c2  b1  b2  tail  vss  stress_pair
VT   tail  vss  0
.ends stress_stage
