# OpenSTA case: a virtual clock, DCL-like edges on the inputs
create_clock -name bit_clock -period 20
set data [get_ports {A A_N B B_N S S_N}]
set_input_delay 0.5 -clock bit_clock $data
set_input_transition 2 $data
set_output_delay 0.5 -clock bit_clock [get_ports {OUT OUT_N}]
set_load 0.004 [get_ports {OUT OUT_N}]

# The bias rails are static nets without timing, so case analysis holds them constant.
set_case_analysis 0 [get_ports {VBP VBN VLOW}]
