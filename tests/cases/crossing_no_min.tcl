# test input: the -min output delay is missing
set ck250m_phase_ns        3.0
set gearbox_output_max_ns  0.25
