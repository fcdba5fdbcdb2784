# Timed chain with the wire's SPEF
#
# Run in a run folder whose setup.tcl sets libraries, netlist, top, spef, sdf, input_port,
# output_port, input_transition and output_load (in the units of the first library),
# case_values (port value pairs), driver_arc (the wire driver's input and output pins) and digits.

source setup.tcl

# Read the design and the wire
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top
read_spef $spef

# Hold the side inputs
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}

# Drive the input and load the output
set_input_transition $input_transition [get_ports $input_port]
set_load $output_load [get_ports $output_port]

# Report the units
puts "== units"
report_units

# Report the path for each input edge
puts "== path rise"
report_checks -unconstrained -rise_from [get_ports $input_port] -to [get_ports $output_port] \
  -fields {slew cap input_pins} -digits $digits
puts "== path fall"
report_checks -unconstrained -fall_from [get_ports $input_port] -to [get_ports $output_port] \
  -fields {slew cap input_pins} -digits $digits

# The wire's driver sees the effective capacitance of the ladder, not the Cap of the path report,
# so its delay calculation is reported whole
puts "== driver [join $driver_arc { }]"
report_dcalc -from [get_pins [lindex $driver_arc 0]] -to [get_pins [lindex $driver_arc 1]] -digits $digits

# Write the SDF
write_sdf -digits $digits $sdf
puts "== sdf $sdf"
puts "== end"
