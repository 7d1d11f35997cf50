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
* corner's fit) to settle, and take the trim's mean over the last two carrier periods as its settled value.
  let voff_start = $level - $vea_start
  set voff_start = $&voff_start
  alterparam voff = $voff_start
  reset
  tran 1n 0.45u 0 0.1n
  meas tran vctl_first avg v(xdut.xsaw.vctl) from=302.5n to=450n
  set vctl_settled = $&vctl_first

* At 10 mA, correct vea so that the rectifier delivers the load from the start. Where the conduction angle carries
* the load, this is one Newton step on the mean current over the same two periods, with the current's slope against
* vea's start value. Where skipped half-cycles carry it (skip_served), two periods hold too few packets for a mean
* current, so the step takes VOUT's offset from the level instead, through the proportional path's 6.4 mV of vea
* for each mV of VOUT. Either step moves the start value, because vea settles 10 to 13 mV above it within the first
* carrier period whatever the start, and never below vbase.
  if iload_now >= 5m
    let vea_fit_v = $vea_start
    print vea_fit_v
    meas tran iout_first avg i(vpout) from=302.5n to=450n
    meas tran vout_first avg v(vout) from=302.5n to=450n
    if skip_served
      let vea_move = -6.4*(vout_first - $level)
    else
      let vea_move = (iload_now - iout_first)/vea_slope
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
