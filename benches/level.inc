* Find the level at which this circuit's error amplifier balances, with the bench servo on.
* The operating points converge on Sparse 1.3 at -40 C where KLU without the 1e12 ohm node shunt failed, and the
* transient converges on KLU where Sparse stops, so the solver is switched between the two.
option sparse
alterparam voff = 2.3
reset
op
let level_v = v(vout)
let vbase_v = v(xdut.vbase)
print level_v vbase_v
set level = $&level_v

* At 40 uA the loop fires a packet whenever vea stands above the skip threshold as a window opens, which the
* comparator's offset can move away from vbase. Sweep the servo so that vea passes through the comparator's trip
* with the ramp at its base, and start just above it: one packet, then vea dithers there as it does when settled.
if iload_now < 1m
  let sweep_low = $level - 0.25
  let sweep_high = $level - 0.04
  dc vlevel $&sweep_low $&sweep_high 1m
  meas dc vea_trip_v find v(xdut.vea) when v(xdut.pwm)=0.5 cross=1
  let vea_start = vea_trip_v + 0.5m
else
  let vea_start = vea_heavy
end
let vea_start_v = vea_start
let voff_start = $level - vea_start
set voff_start = $&voff_start
print vea_start_v

* Start the transient there, the servo cut after its operating point
alterparam voff = $voff_start
option klu
reset
