* Find the level at which this circuit's error amplifier balances, with the loop open at DC, and the vea at which
* the pwm comparator stops passing a packet. Then start the transient there, with the level source cut off.
dc vlevel 2.35 2.65 2m
meas dc level_coarse_v find v(level) when v(xdut.vea)=0.2
let low = level_coarse_v - 3m
let high = level_coarse_v + 3m
set low = $&low
set high = $&high
dc vlevel $low $high 0.05m
meas dc level_v find v(vout) when v(xdut.vea)=0.2
meas dc vskip_v find v(xdut.vea) when v(xdut.pwm)=0.55
if iload_now < 1m
  let start = level_v - 0.1m
  let vea_start = vskip_v
else
  let start = level_v
  let vea_start = vea_heavy
end
set start = $&start
set vea_start = $&vea_start
let vout_start_v = start
let vea_start_v = vea_start
print vout_start_v vea_start_v
alterparam vout0 = $start
alterparam vea0 = $vea_start
alterparam rlevel = 1e12
reset
