# =============================================================================
# gearbox_crossing.tcl  gearbox to CMOS branch crossing for the SDC
# =============================================================================

# ck250m rises 3.0 ns after clk250 at the bench. This centres the gearbox's
# clock-to-line delay estimated from Liberty (0.4 ns at fast, 1.4 ns at slow,
# clock tree, port buffer and derate included) between the setup and hold
# checks, with 1.3 ns or more of slack each way.
set ck250m_phase_ns        3.0

# Branch bench at typical, slow, cold and fast (signoff sim, schematic): the
# d inputs need 76.4 ps of setup (cold) and -17.5 ps of hold (fast) against
# the ck250 bench edge with 100 ps data edges. Both output delays add a
# 100 ps guard band, which also holds data edges of up to 300 ps 20-80 % at
# the d pins (147 ps of setup at slow).
set gearbox_output_max_ns  0.18
set gearbox_output_min_ns  -0.09
