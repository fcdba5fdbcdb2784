* ${cell} truth table, ${process} at ${temp} C
.param vdd=${vdd}
.include "${model}"
.include "${netlist}"
.temp ${temp}

VDD VDD 0 {vdd}
VSS VSS 0 0
${inputs}
X1 ${ports} ${cell}
${loads}

.control
${vectors}
quit
.endc
.end
