# Timed chain read back from its SDF
#
# Run in a run folder whose setup.tcl sets libraries, netlist, top, sdf, input_port, output_port,
# input_transition and output_load (in the units of the first library), case_values (port value
# pairs) and digits. No SPEF is read: the wire's delay comes from the SDF.

source setup.tcl

# Read the design and its delays
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top
read_sdf $sdf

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

# Count the arcs the SDF annotated
puts "== annotation"
report_annotated_delay
puts "== end"
