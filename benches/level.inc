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

* At 40 uA start vea a little above the skip threshold, so that the run opens on a burst of packets that the loop
* must end. At 10 mA start it at a value fitted to the runs at each corner.
if iload_now < 5m
  let vea_start = vbase_v + skip_offset + burst_margin
else
  let vea_start = vea_heavy
end
set vea_start = $&vea_start
set vbase_start = $&vbase_v
option klu

* At 10 mA, correct vea from a short first run, so that the rectifier delivers the load from the start. This is one
* Newton step on the mean current of two carrier periods from 0.1 us, where the measuring windows start. The step
* moves the start value, because vea settles 10 to 13 mV above it within the first carrier period whatever the
* start. It never goes below vbase, where a skip-served load is carried by the smallest packets.
if iload_now >= 5m
  let vea_fit_v = $vea_start
  print vea_fit_v
  let voff_start = $level - $vea_start
  set voff_start = $&voff_start
  alterparam voff = $voff_start
  reset
  tran 1n 0.25u 0 0.1n
  meas tran iout_first avg i(vpout) from=100n to=247.5n
  meas tran vea_first avg v(xdut.vea) from=100n to=247.5n
  let vea_move = (iload_now - iout_first)/vea_slope
  if vea_move > 0.04
    let vea_move = 0.04
  end
  if vea_move < -0.04
    let vea_move = -0.04
  end
  let vea_next = $vea_start + vea_move
  if vea_next < $vbase_start
    let vea_next = $vbase_start
  end
  set vea_start = $&vea_next
end
let vea_start_v = $vea_start
print vea_start_v
let voff_start = $level - $vea_start
set voff_start = $&voff_start

* Start the transient there, the servo cut after its operating point
alterparam voff = $voff_start
reset
