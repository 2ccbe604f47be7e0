# Prinvo path timing: one path of the path table against one library, for a rising and a falling input
{{READ_LIBERTY}}
read_verilog {{NETLIST}}
link_design {{TOP}}

# time each stage with the when group that the constants select
set sta_cond_default_arcs_enabled 0
{{CASES}}
set_input_transition {{TRANSITION}} [get_ports in]
set_load {{LOAD}} [get_ports out]

# report both input edges
foreach edge {rise fall} {
  puts "PRINVO_EDGE $edge"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -path_delay max -fields {slew} -digits 4
}
puts "PRINVO_END"
