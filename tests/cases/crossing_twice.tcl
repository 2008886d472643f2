# test input: one name set twice
set ck250m_phase_ns        3.0
set gearbox_output_max_ns  0.25
set gearbox_output_min_ns  -0.15
set gearbox_output_max_ns  0.35
