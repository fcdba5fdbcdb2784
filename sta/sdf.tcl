# Timed chain read back from its SDF
#
# Run in a run folder whose setup.tcl sets libraries, netlist, top, sdf, input_port, output_port,
# input_transition and output_load (in the units of the first library), case_values (port value
# pairs) and digits. A chain that loads an output off the path also sets side_loads (port load
# pairs). No SPEF is read: the wire's delay comes from the SDF.

source setup.tcl
source [file join [file dirname [info script]] chain_common.tcl]

# Read the design and its delays
read_chain $libraries $netlist $top
read_sdf $sdf
constrain_chain $case_values $input_port $input_transition $output_port $output_load
report_chain $input_port $output_port $digits

# Count the arcs the SDF annotated
puts "== annotation"
report_annotated_delay
puts "== end"
