# Both values fall between index points of the kit tables, so every lookup on
# the driven path interpolates.
set_input_transition 0.08 [get_ports in]
set_load 0.05 [get_ports out]
