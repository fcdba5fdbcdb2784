# Timed chain with the wire's SPEF
#
# Run in a run folder whose setup.tcl sets libraries, netlist, top, spef, sdf, input_port,
# output_port, input_transition and output_load (in the units of the first library),
# case_values (port value pairs), driver_arc (the wire driver's input and output pins) and digits.
# A chain that loads an output off the path also sets side_loads (port load pairs).

source setup.tcl
source [file join [file dirname [info script]] chain_common.tcl]

# Read the design and the wire
read_chain $libraries $netlist $top
read_spef $spef
constrain_chain $case_values $input_port $input_transition $output_port $output_load
report_chain $input_port $output_port $digits

# The wire's driver sees the effective capacitance of the ladder, not the Cap of the path report,
# so its delay calculation is reported whole
puts "== driver [join $driver_arc { }]"
report_dcalc -from [get_pins [lindex $driver_arc 0]] -to [get_pins [lindex $driver_arc 1]] -digits $digits

# Write the SDF
write_sdf -digits $digits $sdf
puts "== sdf $sdf"
puts "== end"
