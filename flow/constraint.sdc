# =============================================================================
# constraint.sdc  lane_logic timing constraints
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# clk125 and clk250 come from one bench source, and clk250 rises at every
# edge of clk125, so the two are timed as one synchronous pair.
create_clock -name clk125 -period 8.0 -waveform {0.0 4.0} [get_ports clk125]
create_clock -name clk250 -period 4.0 -waveform {0.0 2.0} [get_ports clk250]

# bench source jitter and phase error
set_clock_uncertainty -setup 0.1  [get_clocks {clk125 clk250}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk125 clk250}]

# 50 ohm bench source, 100 ps 20-80 % edge
set_input_transition 0.1 [get_ports {clk125 clk250}]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set clock_ports   [get_ports {clk125 clk250}]
set data_inputs   [get_ports {data[*] address[*] write_data[*] write_enable}]
set async_inputs  [get_ports {reset_n bias_ready comparator_q}]
set analog_outputs [get_ports {trim[*] sel[*] mux_on[*] comparator_clock comparator_swap replica_msb replica_lsb}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $data_inputs $async_inputs]

# The host's logic and its wiring take read_data.
set_load 0.02 [get_ports {read_data[*]}]

# Each analog output drives one static_ls or StrongARM clock input, about
# 35 fF of sg13_hv gates, and wiring across the sixteen slices.
set_load 0.1 $analog_outputs

# -----------------------------------------------------------------------------
# Data and register port
# -----------------------------------------------------------------------------

# The host launches data and the register port from its own clk125
# registers, and it is given half the period for clock-to-output and wiring.
# The minimum is the fastest clock-to-output of such a register.
set_input_delay -clock clk125 -max 4.0 $data_inputs
set_input_delay -clock clk125 -min 0.1 $data_inputs

# The host captures read_data on the next clk125 edge and keeps half the
# period for its wiring and setup.
set_output_delay -clock clk125 -max 4.0 [get_ports {read_data[*]}]
set_output_delay -clock clk125 -min 0.0 [get_ports {read_data[*]}]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------

# reset_n reaches only the asynchronous pins of the two release flops of each
# domain, and bias_ready and comparator_q only the first flop of their
# two-flop synchronisers. Each keeps a bound of one clk125 period, so its
# wiring stays short, and has no hold check.
set_max_delay 8.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# -----------------------------------------------------------------------------
# Analog outputs
# -----------------------------------------------------------------------------

# trim, sel, mux_on, comparator_swap and comparator_clock are clk125 registers
# read as levels by the DAC, the predrivers, the final muxes and the StrongARM.
# The RTL counts settling and the comparator's four high cycles in clk125
# periods, so each must settle within the cycle it was launched in. Half the
# period is left to the static level shifters and the wiring across the slices.
set_output_delay -clock clk125 -max 4.0 $analog_outputs
set_output_delay -clock clk125 -min 0.0 $analog_outputs

# -----------------------------------------------------------------------------
# Gearbox lines
# -----------------------------------------------------------------------------

# The CMOS branches capture the lines on the bench clock ck250m, a fixed phase
# after clk250, so the lines are timed against a virtual ck250m with the
# branch's capture window as output delays.
source $::env(LANE_FLOW_DIR)/gearbox_crossing.tcl

create_clock -name ck250m -period 4.0 \
    -waveform [list $ck250m_phase_ns [expr {$ck250m_phase_ns + 2.0}]]

set_output_delay -clock ck250m -max $gearbox_output_max_ns [get_ports {lines[*]}]
set_output_delay -clock ck250m -min $gearbox_output_min_ns [get_ports {lines[*]}]

# Each line bit drives one cmos_mux2 data input, a latch input of about
# 2.5 fF, and about 100 um of wiring to its branch.
set_load 0.025 [get_ports {lines[*]}]

# The branch's window was measured with 100 ps data edges, and its guard band
# holds edges of up to 300 ps at the d pins.
set_max_transition 0.3 [get_ports {lines[*]}]
