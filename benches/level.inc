* Find the level at which this circuit's error amplifier balances. The bench servo moves the level source with vea,
* so the OTA, open at DC because of the integrator capacitor, rests in its linear range and vout is the level.
* This operating point converged on Sparse 1.3 at -40 C where KLU without the 1e12 ohm node shunt failed, and the
* transient converges on KLU where Sparse stops, so the solver is switched between the two.
option sparse
op
let level_v = v(vout)
let vbase_v = v(xdut.vbase)
if iload_now < 1m
  let start = level_v - 0.1m
  let vea_start = vbase_v
else
  let start = level_v
  let vea_start = vea_heavy
end
set start = $&start
set vea_start = $&vea_start
let vout_start_v = start
let vea_start_v = vea_start
print level_v vout_start_v vea_start_v

* Start the transient there, with the level source cut off
alterparam vout0 = $start
alterparam vea0 = $vea_start
alterparam rlevel = 1e12
option klu
reset

* At 10 mA the expected vea is only a fit, and an error in it leaves the integrator drifting for microseconds. A
* short run finds the vea that this sample's loop holds, and the measured run starts from it.
if iload_now >= 1m
  tran 1n 0.3u 0 0.1n
  meas tran vea_held_v avg v(xdut.vea) from=0.15u to=0.3u
  set vea_start = $&vea_held_v
  alterparam vea0 = $vea_start
  reset
end
