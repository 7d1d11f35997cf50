stage_off: power stage alone with both PFETs off
.include ../spice/power_stage.spice
.param amp=3.4
.param carrier=13.56meg

* carrier behind 1 ohm in each leg
vsrc sa sb sin(0 {amp} {carrier})
rsa sa ta 1
rsb sb tb 1
rfloat sb 0 100meg

* receiver tank
ltank ta tl 0.7u
rtank tl tb 1.99
ctank ta tb 197p

* Preset the inductor to its steady-state current at the carrier's zero crossing. The current source carries it
* through the operating point and then stops, so the tank starts without an offset that decays over 200 ns.
ipreset ta tl pwl(0 {amp/(6.283185307*carrier*0.7u)} 10p 0)

* pin ammeters
vpina ta rfa 0
vpinb tb rfb 0
vpindd vddf vdd 0

* control supply
vdd vddsrc 0 {vdd}
rvdd vddsrc vddf 1
cvdd vddf 0 1n

* output held at 2.5 V, its current measured
vhold vout 0 2.5

xdut rfa rfb vout vmax 0 0 vdd 0 power_stage

* Start vmax at the level the selectors hold, about 0.1 V below the peak.
.ic v(vmax)={amp-0.13}

.save v(rfa) v(rfb) v(vout) v(vmax) v(vdd) i(vpina) i(vpinb) i(vpindd) i(vhold)
.tran 20p 400n
.control
run
let per = 1/13.56e6
let tend = 400e-9
let tstart = tend - 3*per

* current into vout, both PFETs off
meas tran iout_avg avg i(vhold) from=$&tstart to=$&tend
let vout_in_ua = iout_avg*1e6
echo "vout_in_ua = $&vout_in_ua"

* lag of vmax behind the highest terminal
let top = v(vout)
let top = (v(rfa) gt top)*v(rfa) + (v(rfa) le top)*top
let top = (v(rfb) gt top)*v(rfb) + (v(rfb) le top)*top
let lag = top - v(vmax)
meas tran lag_max max lag from=$&tstart to=$&tend
let vmax_lag_v = lag_max
echo "vmax_lag_v = $&vmax_lag_v"

* stage loss
let pnet = v(rfa)*i(vpina) + v(rfb)*i(vpinb) + v(vdd)*i(vpindd) - v(vout)*i(vhold)
meas tran ploss_avg avg pnet from=$&tstart to=$&tend
let loss_uw = ploss_avg*1e6
echo "loss_uw = $&loss_uw"
rusage totiter traniter trantime
.endc
.end
