# OpenSTA: time one path of Pifan cells, input to output, for both input edges
# Environment: PIFAN_LIB, PIFAN_NETLIST, PIFAN_TOP, PIFAN_SLEW (ps), PIFAN_LOAD (fF)

read_liberty $::env(PIFAN_LIB)
read_verilog $::env(PIFAN_NETLIST)
link_design $::env(PIFAN_TOP)
set_input_transition $::env(PIFAN_SLEW) [get_ports in]
set_load $::env(PIFAN_LOAD) [get_ports out]

# Each input edge apart: the JSON path gives every pin's arrival to four significant
# digits, and the full report gives the arrival at out to 0.1 fs
foreach edge {rise fall} {
  puts "path: input $edge"
  report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -format json
  puts "path: report $edge"
  report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -fields {input_pins slew cap} -digits 4
  puts "path: end $edge"
}
puts "path: done"
