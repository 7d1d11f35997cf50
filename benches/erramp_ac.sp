Error amplifier loop gain in its network

.include spice/erramp.spice

.param vea_target=0.2

* Feed the supply, the reference and the bias current
vdd vdd 0 {vdd}
vref vref_src 0 dc 0.8 ac 1
rref vref_src vref 1k
iib vdd ib 10u
rib vdd ib 10meg

* Hold vout near 2.5 V so that vea rests at vea_target
* The servo stands in for the rectifier loop at DC only. Its corner is below a microhertz, so vout is an AC ground.
bvout vout 0 v=2.5+10*(v(vea_slow)-{vea_target})
rslow vea vea_slow 1meg
cslow vea_slow 0 1

xerr vout vref vea ib vdd 0 erramp

* Load vea with the pwm comparator gate and wire
cvea vea 0 50f

.control
save vref vea xerr.vfb vout
op
let vout_v = v(vout)
let vea_v = v(vea)
print vout_v vea_v
ac dec 40 1 1g

* Take the return ratio from the closed loop
* The OTA senses only vref - vfb, so vfb / (vref - vfb) is the loop gain through the network, with the DC point kept.
let error = v(vref) - v(xerr.vfb)
let loop = v(xerr.vfb) / error
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let ota_db = db(v(vea) / error)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac ota_ugf when ota_db=0 fall=1
meas ac ota_low find ota_db at=10

* Report gbw_mhz as the unity-gain frequency of the OTA alone
* Wrap the margin into +/- 180 deg, since cph may start a turn away
let pm_deg = 180 + phase_ugf
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
let loop_ugf_mhz = ugf / 1e6
let gbw_mhz = ota_ugf / 1e6
let gain_db = ota_low
print pm_deg loop_ugf_mhz gbw_mhz gain_db
rusage time
.endc

.end
