# OpenSTA: pin capacitance of one Liberty

set library_path $::env(PIFAN_LIB)
set netlist_path $::env(PIFAN_NETLIST)
set failures 0
set top pin_capacitance

proc fail {message} {
  global failures
  incr failures
  puts "pins: FAIL $message"
}

proc finish {} {
  global failures
  if {$failures > 0} {
    puts "pins: $failures failure(s)"
    exit 1
  }
  puts "pins: PASS"
  exit 0
}

# OpenSTA keeps a capacitance as a 32-bit float, which holds six significant digits, so
# a written and a reported figure are equal when they agree to six digits
proc figure {value} {
  return [format %.6g $value]
}

# Read the Liberty text, without comments and line continuations
if {[catch {open $library_path} file]} {
  fail "cannot read $library_path"
  finish
}
set text [read $file]
close $file
regsub -all {/\*.*?\*/} $text " " text
if {[string first "/*" $text] >= 0} {
  fail "$library_path holds a comment with no end"
  finish
}
regsub -all {\\\r?\n} $text " " text
append text "\n"

# Collect the capacitance figures of every input pin, group by group
set stack {}
set units ""
set cells {}
array set direction {}
array set written {}
array set ranges {}
foreach {match body delimiter} [regexp -all -inline {([^{};\n]*)([{};\n])} $text] {
  set statement [string trim $body]
  set depth [llength $stack]
  if {$statement ne "" && $delimiter ne "\{"} {
    if {$depth == 1 && [regexp {^capacitive_load_unit\s*\((.*)\)$} $statement -> units]} {
    } elseif {$depth == 3 && [lindex $stack 1 0] eq "cell" && [lindex $stack 2 0] eq "pin"} {
      set cell [lindex $stack 1 1 0]
      foreach pin [lindex $stack 2 1] {
        set key $cell/$pin
        if {[regexp {^direction\s*:\s*(\w+)$} $statement -> value]} {
          set direction($key) $value
        } elseif {[regexp {^((rise_|fall_)?capacitance)\s*:\s*(\S+)$} $statement -> name -> value]} {
          if {![string is double -strict $value]} {
            fail "$key: $name '$value' is not a number"
          } else {
            lappend written($key) [list $name $value]
          }
        } elseif {[regexp {^(\w+_capacitance_range)\s*\(} $statement -> name]} {
          lappend ranges($key) $name
        }
      }
    }
  }
  switch -- $delimiter {
    "\{" {
      if {![regexp {^(\w+)\s*\(([^()]*)\)$} $statement -> type names]} {
        fail "a group head does not parse: '$statement'"
        finish
      }
      set names [lmap name [split $names ,] {string trim [string trim $name] \"}]
      lappend stack [list $type $names]
      if {[llength $stack] == 2 && $type eq "cell"} {
        if {[llength $names] != 1} {
          fail "cell group ($names) does not name one cell"
        }
        lappend cells [lindex $names 0]
      }
    }
    "\}" {
      if {$depth == 0} {
        fail "$library_path closes a group that was never opened"
        finish
      }
      set stack [lrange $stack 0 end-1]
    }
  }
}
if {[llength $stack] != 0} {
  fail "$library_path leaves [llength $stack] group(s) open"
  finish
}

# Scale the written figures to fF
if {![regexp {^\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*$} $units -> scale unit] ||
    ![string is double -strict $scale]} {
  fail "$library_path has no capacitive_load_unit that reads as (N, ff) or (N, pf)"
  finish
}
switch -- [string tolower $unit] {
  ff { }
  pf { set scale [expr {$scale * 1000.0}] }
  default {
    fail "$library_path has capacitive_load_unit in $unit, neither ff nor pf"
    finish
  }
}

# Write a netlist with a port for every input pin
set ports {}
array set net_of {}
array set pin_of {}
foreach cell $cells {
  foreach key [lsort [array names direction -glob $cell/*]] {
    if {$direction($key) ne "input"} continue
    set pin [lindex [split $key /] 1]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
      fail "$key is not a plain Verilog name"
      continue
    }
    set net ${cell}__$pin
    if {[info exists pin_of($net)]} {
      fail "$key and $pin_of($net) would share the net $net"
      continue
    }
    set net_of($key) $net
    set pin_of($net) $key
    lappend ports $net
  }
}
if {[llength $ports] == 0} {
  fail "$library_path has no input pin"
  finish
}
set verilog "module $top ([join $ports {, }]);\n"
foreach net $ports {
  append verilog "  input $net;\n"
}
foreach cell $cells {
  set connections {}
  foreach key [lsort [array names net_of -glob $cell/*]] {
    lappend connections ".[lindex [split $key /] 1]($net_of($key))"
  }
  if {[llength $connections] > 0} {
    append verilog "  $cell u_$cell ([join $connections {, }]);\n"
  }
}
append verilog "endmodule\n"
set file [open $netlist_path w]
puts -nonewline $file $verilog
close $file
puts "pins: wrote $netlist_path, [llength $ports] input pin(s) of [llength $cells] cell(s)"

# Read the library and link the netlist
if {[catch {
  read_liberty $library_path
  set_cmd_units -capacitance fF
  read_verilog $netlist_path
  link_design $top
} message]} {
  fail "OpenSTA could not read $library_path and $netlist_path: $message"
  finish
}

# Compare OpenSTA's input pins with those read above
set seen {}
foreach lib_cell [get_lib_cells */*] {
  foreach lib_pin [get_lib_pins -of_objects $lib_cell] {
    if {[get_property $lib_pin direction] eq "input"} {
      lappend seen [get_name $lib_cell]/[get_name $lib_pin]
    }
  }
}
set read [lsort [array names net_of]]
if {[lsort $seen] ne $read} {
  fail "OpenSTA reads the input pins {[lsort $seen]}, the Liberty text {$read}"
}

# Report each net and compare its pin capacitance with the written figures
set number {([0-9]+\.[0-9]+)(?:-([0-9]+\.[0-9]+))?}
foreach net $ports {
  set key $pin_of($net)
  set cell [lindex [split $key /] 0]
  set pin [lindex [split $key /] 1]
  if {[llength [get_nets -quiet $net]] != 1} {
    fail "$key: net $net not found"
    continue
  }
  sta::redirect_string_begin
  set failed [catch {report_net -digits 12 $net} message]
  set report [sta::redirect_string_end]
  if {$failed} {
    fail "$key: report_net $net stopped: $message"
    continue
  }

  # Parse every line of the report
  set pin_low ""
  set load_low ""
  set parsed 1
  foreach line [split [string trimright $report \n] \n] {
    if {$line eq "" || $line eq "Driver pins" || $line eq "Load pins" || $line eq "Net $net" ||
        $line eq " $net input port" ||
        [regexp "^ (Wire|Total) capacitance: $number\$" $line]} {
    } elseif {[regexp "^ Pin capacitance: $number\$" $line -> pin_low pin_high]} {
    } elseif {[regexp {^ Number of (drivers|loads|pins): ([0-9]+)$} $line -> what count]} {
      set expected [dict get {drivers 1 loads 1 pins 2} $what]
      if {$count != $expected} {
        fail "$key: net $net has $count $what, not $expected"
        set parsed 0
      }
    } elseif {[regexp "^ u_$cell/$pin input \\($cell\\)(?: $number)?\$" $line -> load_low load_high]} {
    } else {
      fail "$key: a line of report_net $net does not parse: '$line'"
      set parsed 0
    }
  }
  if {!$parsed} continue

  # Require written and reported figures
  if {![info exists written($key)]} {
    fail "$key: no capacitance written"
    continue
  }
  if {$pin_low eq "" || $load_low eq ""} {
    fail "$key: report_net $net gives no pin capacitance of u_$cell/$pin"
    continue
  }
  if {$pin_high eq ""} { set pin_high $pin_low }
  if {$load_high eq ""} { set load_high $load_low }
  set values [lmap entry $written($key) {expr {[lindex $entry 1] * $scale}}]
  set low [tcl::mathfunc::min {*}$values]
  set high [tcl::mathfunc::max {*}$values]
  set written_text [join [lmap entry $written($key) {join $entry " "}] ", "]
  set range_text ""
  if {[info exists ranges($key)]} {
    set range_text ", also written: [join $ranges($key) {, }]"
  }

  # Compare the least and greatest figures, reported against written
  if {[figure $pin_low] ne [figure $low] || [figure $pin_high] ne [figure $high] ||
      [figure $load_low] ne [figure $pin_low] || [figure $load_high] ne [figure $pin_high]} {
    fail "$key: OpenSTA reports [figure $pin_low] to [figure $pin_high] fF, written $written_text$range_text"
  } else {
    puts "pins: $key [figure $pin_low] to [figure $pin_high] fF, as written ($written_text)"
  }
}
puts "pins: checked [llength $ports] input pin(s) of [llength $cells] cell(s) of $library_path"
finish
