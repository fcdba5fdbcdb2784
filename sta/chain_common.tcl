# Chain design, constraints and path reports of both sessions

# Read the libraries and the netlist
proc read_chain {libraries netlist top} {
  foreach library $libraries {
    read_liberty $library
  }
  read_verilog $netlist
  link_design $top
}

# Hold the side inputs, drive the input and load the output
proc constrain_chain {case_values input_port input_transition output_port output_load} {
  foreach {port value} $case_values {
    set_case_analysis $value [get_ports $port]
  }
  set_input_transition $input_transition [get_ports $input_port]
  set_load $output_load [get_ports $output_port]

  # Load the outputs off the path, where the setup names any in side_loads
  if {[info exists ::side_loads]} {
    foreach {port load} $::side_loads {
      set_load $load [get_ports $port]
    }
  }
}

# Report the units and the path for each input edge
proc report_chain {input_port output_port digits} {
  puts "== units"
  report_units
  foreach edge {rise fall} {
    puts "== path $edge"
    report_checks -unconstrained -${edge}_from [get_ports $input_port] -to [get_ports $output_port] \
      -fields {slew cap input_pins} -digits $digits
  }
}
