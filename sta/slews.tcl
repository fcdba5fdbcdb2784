# Slew study of the timed chain: the path with slews assigned at stage outputs, and the delay
# calculation of chosen stages
#
# Run in a run folder whose setup.tcl is the SPEF session's and whose slews_setup.tcl sets
# assigned (pin, rise or fall, slew in library units, repeated) and dcalc_stages (input and
# output pin of each stage to report, repeated).

source setup.tcl
source slews_setup.tcl
source [file join [file dirname [info script]] chain_common.tcl]

# Read the design and the wire
read_chain $libraries $netlist $top
read_spef $spef
constrain_chain $case_values $input_port $input_transition $output_port $output_load

# Give stage outputs the slews of their enabled arcs
foreach {pin edge slew} $assigned {
  set_assigned_transition -$edge $slew [get_pins $pin]
}
report_chain $input_port $output_port $digits

# Each stage's arcs at the slews and loads of this session
foreach {from to} $dcalc_stages {
  puts "== dcalc $from $to"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -digits $digits
}
puts "== end"
