# uscurve ring SDC: the opened ring ring_in -> u1 -> ... -> uN -> ring_out, timed as one
# unclocked path (no clocks). Filled per cell and supply by uscurve::ring (@NAME@ values):
# the load is stage 1's input pin capacitance (rise / fall) in fF, the input transition the
# loop-consistent slew at ring_out in ps (set_cmd_units -time ps -capacitance fF).
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set_load -rise @LOAD_RISE@ [get_ports ring_out]
set_load -fall @LOAD_FALL@ [get_ports ring_out]
set_input_transition -rise @TR_RISE@ [get_ports ring_in]
set_input_transition -fall @TR_FALL@ [get_ports ring_in]
