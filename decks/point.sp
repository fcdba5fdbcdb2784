alterparam vdd=${vdd}
alterparam slew=${slew}p
alterparam load=${load}f
alterparam t_rise=${t_rise}p
alterparam t_fall=${t_fall}p
alterparam hold=1
reset
let outside = 1
op
let outside = ${held_outside}
echo cw-level ${index} ${levels}
if outside
  echo cw-bad-op ${index}
else
  alterparam hold=0
  reset
  let outside = 1
  ${low_op}
  let outside = ${outside}
  if outside
    echo cw-bad-op ${index}
  else
${keep_op}    tran ${step}p ${stop}p 0 ${step}p
    write ${raw} ${vectors}
  end
end
