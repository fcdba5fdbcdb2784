* Timed chain at ${corner}: ${process} model at ${temp} C and ${vdd} V, ${count} side cases
.param vdd=${vdd} ramp=${ramp}p t_rise=${t_rise}p t_fall=${t_fall}p hold=0
.param ${side_params}
.include "${model}"
${includes}
.temp ${temp}
.option noinit ${options}

* Supply and path input
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN in 0 PWL(0 {hold*vdd} {t_rise} {hold*vdd} {t_rise+ramp} {vdd} {t_fall} {vdd} {t_fall+ramp} {hold*vdd})

* Side inputs
${sides}

* Cells
${instances}

* Wire from the first cell to the second
${wire}

* Path output load
${loads}

.control
set filetype=binary
save ${vectors}
${cases}
quit
.endc
.end
