# =============================================================================
# gearbox_crossing.tcl  gearbox lines into the CMOS branch capture window
# =============================================================================

# Estimates made before the branch's capture window was measured.
set ck250m_phase_ns 2.0
set gearbox_output_max_ns 0.3
set gearbox_output_min_ns -0.2
