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

* At 40 uA vea starts at the ramp base, which lies within the PWM comparator's offset of the skip threshold, and
* at 10 mA at a value fitted to the runs at each corner.
if iload_now < 1m
  let vea_start = vbase_v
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
