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

* A deck that runs at nominal alone may set fitted_start and start from the fits. Every other run first finds its
* own trim and, at 10 mA, its own vea.
if $?fitted_start
  echo "level search: starting from the fitted trim and vea"
else

* Run 0.45 us from there, long enough for the ramp trim of any mismatch sample met so far (up to 40 mV off the
* corner's fit) to settle, and take the trim's mean over the last two carrier periods as its settled value. A
* skip-served load runs 0.3 us longer, because a trim that starts low holds the logic off for up to 0.37 us, and
* the bursts that make up for it take about as long again.
  let voff_start = $level - $vea_start
  set voff_start = $&voff_start
  alterparam voff = $voff_start
  reset
  if skip_served and iload_now >= 5m
    tran 1n 0.75u 0 0.1n
    set first_from = 602.5n
    set first_to = 750n
  else
    tran 1n 0.45u 0 0.1n
    set first_from = 302.5n
    set first_to = 450n
  end
  meas tran vctl_first avg v(xdut.xsaw.vctl) from=$first_from to=$first_to
  set vctl_settled = $&vctl_first

* At 10 mA, correct vea so that the rectifier delivers the load from the start. The start value that would have
* led to the state at the end of the first run is the start value plus the integrator capacitor's move, less the
* proportional path's 6.4 mV of vea for each mV of VOUT above the level. Where the conduction angle carries the
* load, a Newton step on the mean current over the same two periods is added, with the current's slope against vea.
* Where skipped half-cycles carry it (skip_served), the packets settle VOUT where vea stands at the skip threshold,
* so VOUT's offset alone places the threshold, and two periods hold too few packets for a mean current. vea starts
* no lower than vbase.
  if iload_now >= 5m
    let vea_fit_v = $vea_start
    print vea_fit_v
    meas tran iout_first avg i(vpout) from=$first_from to=$first_to
    meas tran vout_first avg v(vout) from=$first_from to=$first_to
    meas tran nint_zero find v(xdut.xea.nint) at=2n
    meas tran vfb_zero find v(xdut.xea.vfb) at=2n
    meas tran nint_first avg v(xdut.xea.nint) from=$first_from to=$first_to
    meas tran vfb_first avg v(xdut.xea.vfb) from=$first_from to=$first_to
    let integrator_move = (nint_first - vfb_first) - (nint_zero - vfb_zero)
    let vea_move = integrator_move - 6.4*(vout_first - $level)
    if skip_served = 0
      let vea_move = vea_move + (iload_now - iout_first)/vea_slope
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
