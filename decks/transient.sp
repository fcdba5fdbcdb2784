* ${cell} from ${pin}, side state ${state}, ${process} at ${temp} C
.param vdd=0.7 slew=20p load=1f t_rise=5p t_fall=400p hold=0
.include "${model}"
.include "${netlist}"
.temp ${temp}
.option noinit ${options}

VDD VDD 0 {vdd}
VSS VSS 0 0
${inputs}
X1 ${ports} ${cell}
${loads}
${nodesets}${initial}

.control
set filetype=binary
${points}
quit
.endc
.end
