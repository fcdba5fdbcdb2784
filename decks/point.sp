alterparam vdd=${vdd}
alterparam slew=${slew}p
alterparam load=${load}f
alterparam t_rise=${t_rise}p
alterparam t_fall=${t_fall}p
reset
op
let outside = ${outside}
if outside
  echo cw-bad-op ${index}
else
  tran ${step}p ${stop}p 0 ${step}p
  write ${raw} ${vectors}
end
