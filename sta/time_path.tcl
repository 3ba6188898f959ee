# OpenSTA: time one path of Pifan cells, input to output, for both input edges
# Environment: PIFAN_LIB (Liberty files, separated by spaces), PIFAN_NETLIST, PIFAN_TOP, PIFAN_SLEW (ps), PIFAN_LOAD (fF),
# PIFAN_SIDE_LOADS (a file of side load nets, a line each as "s0_0 2.46" in fF)

foreach library [regexp -all -inline {\S+} $::env(PIFAN_LIB)] {
  read_liberty $library
}
read_verilog $::env(PIFAN_NETLIST)
link_design $::env(PIFAN_TOP)
set_input_transition $::env(PIFAN_SLEW) [get_ports in]
set_load $::env(PIFAN_LOAD) [get_ports out]

# Load each side load's output net
proc side_load_error {message} {
  puts "path: error: $message"
  exit 1
}
if {![info exists ::env(PIFAN_SIDE_LOADS)]} {
  side_load_error "PIFAN_SIDE_LOADS names no file of side loads"
}
set side_file $::env(PIFAN_SIDE_LOADS)
if {[catch {open $side_file r} side_handle]} {
  side_load_error "side load file $side_file cannot be read"
}
set side_text [read $side_handle]
close $side_handle
set side_line 0
set side_nets {}
foreach line [split $side_text "\n"] {
  incr side_line
  if {[string trim $line] eq ""} {
    continue
  }
  set words [regexp -all -inline {\S+} $line]
  if {[llength $words] != 2 || ![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} [lindex $words 1]]
      || [lindex $words 1] <= 0} {
    side_load_error "$side_file line $side_line is not a net and a load in fF: $line"
  }
  set name [lindex $words 0]
  if {[lsearch -exact $side_nets $name] >= 0} {
    side_load_error "$side_file line $side_line names $name again"
  }
  lappend side_nets $name
  set nets [get_nets -quiet $name]
  if {[llength $nets] != 1} {
    side_load_error "$side_file line $side_line names no net of the path: $name"
  }
  set_load [lindex $words 1] $nets
}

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
