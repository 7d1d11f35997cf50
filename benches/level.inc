* Find the level at which this circuit's error amplifier balances, with the bench servo on.
* The operating points converge on Sparse 1.3 at -40 C where KLU without the 1e12 ohm node shunt failed, and the
* transient converges on KLU where Sparse stops, so the solver is switched between the two. A reset brings back the
* configuration's KLU, so Sparse is chosen after it. A light load's first run below alters the load, which the
* deck's own parameters follow, so the load is kept in a variable first.
if iload_now < 5m
  set light_load
end
set load_given = $&iload_now
alterparam voff = 2.3
reset
option sparse
op
let level_v = v(vout)
let vbase_v = v(xdut.vbase)
print level_v vbase_v
set level = $&level_v

* At 40 uA start vea a little above the skip threshold, so that the run opens on a burst of packets that the loop
* must end. The first run finds this sample's threshold, or with fitted_start the corner's is taken. At 10 mA start
* vea at a value fitted to the runs at each corner.
if $?light_load
  let vea_start = vbase_v + skip_offset
  if $?fitted_start
    let vea_start = vbase_v + skip_offset + burst_margin
  end
else
  let vea_start = vea_heavy
end
set vea_start = $&vea_start
set vbase_start = $&vbase_v
option klu

* A deck that runs at nominal alone may set fitted_start and start from the fits. Every other run first finds its
* own trim and, at 10 mA, its own vea.
if $?fitted_start
  echo "level search: starting from the fitted trim and vea"
else

* Run 0.45 us from there, long enough for the ramp trim of any mismatch sample met so far (up to 40 mV off the
* corner's fit) to settle, and take the trim's mean over the last two carrier periods as its settled value. A
* skip-served load runs 0.3 us longer, because a trim that starts low holds the logic off for up to 0.37 us, and
* the bursts that make up for it take about as long again.
* A light load runs its first run at 5 mA, which the smallest packets serve with skipped half-cycles at every
* corner, so that VOUT settles within 0.3 us where vea stands at this sample's skip threshold.
  let voff_start = $level - $vea_start
  set voff_start = $&voff_start
  alterparam voff = $voff_start
  if $?light_load
    alterparam iload = 5m
  end
  reset
  let first_long = skip_served
  if $?light_load
    let first_long = 0
  end
  set first_long = $&first_long
  if $first_long > 0
    tran 1n 0.75u 0 0.1n
    set first_from = 602.5n
    set first_to = 750n
  else
    tran 1n 0.45u 0 0.1n
    set first_from = 302.5n
    set first_to = 450n
  end
  rusage trantime
  meas tran vctl_first avg v(xdut.xsaw.vctl) from=$first_from to=$first_to
  set vctl_settled = $&vctl_first

* Correct vea from the state at the end of the first run. The start value that would have led to that state is the
* start value plus the integrator capacitor's move, less the proportional path's 6.4 mV of vea for each mV of VOUT
* above the level. Where the conduction angle carries the load, a Newton step on the mean current over the same two
* periods is added, with the current's slope against vea. Where skipped half-cycles carry it (skip_served, and the
* first run of a light load), the packets settle VOUT where vea stands at the skip threshold, so VOUT's offset alone
* places the threshold, and two periods hold too few packets for a mean current. A light load's run that is
* measured starts burst_margin above that. vea starts no lower than vbase.
  let vea_first_start_v = $vea_start
  print vea_first_start_v
  meas tran vout_first avg v(vout) from=$first_from to=$first_to
  meas tran nint_zero find v(xdut.xea.nint) at=2n
  meas tran vfb_zero find v(xdut.xea.vfb) at=2n
  meas tran nint_first avg v(xdut.xea.nint) from=$first_from to=$first_to
  meas tran vfb_first avg v(xdut.xea.vfb) from=$first_from to=$first_to
  let integrator_move = (nint_first - vfb_first) - (nint_zero - vfb_zero)
  let vea_move = integrator_move - 6.4*(vout_first - $level)
  if $?light_load
    let vea_move = vea_move + burst_margin
    alterparam iload = $load_given
  else
    meas tran iout_first avg i(vpout) from=$first_from to=$first_to
    if skip_served = 0
      let vea_move = vea_move + ($load_given - iout_first)/vea_slope
    end
  end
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
if $?vctl_settled
  alterparam vctl_settled = $vctl_settled
end
reset
