alterparam vdd=${vdd}
alterparam hold=1
reset
let outside = 1
op
let outside = ${held_outside}
if outside
  echo cw-bad-op ${index}
else
  dc VIN ${vdd} 0 ${sweep_step}
  write ${raw}
end
