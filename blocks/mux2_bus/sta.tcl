# mux2_bus static timing
# Takes the Liberty file in LIBERTY and the netlist in NETLIST from the environment.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design mux2_bus

# The path carries data through without a register, so its delay is reported unconstrained.
set_case_analysis 0 [get_ports VLOW]
set_input_transition 2 [get_ports {A A_N B B_N CLK CLK_N S S_N}]
set_input_transition 0.5 [get_ports {PD OE}]
set_load 1 [get_ports BUS]

foreach start {A A_N B S OE} {
    report_checks -unconstrained -from [get_ports $start] -to [get_ports BUS] -path_delay max -fields {slew} -digits 3
}
