Error amplifier transfer from vout to vea

.include spice/erramp.spice

.param vea_target=0.2

* Feed the supply, the reference and the bias current
vdd vdd 0 {vdd}
vref vref_src 0 dc 0.8
rref vref_src vref 1k
iib vdd ib 10u
rib vdd ib 10meg

* Hold vout near 2.5 V so that vea rests at vea_target, with the test signal on top
* The servo's corner is below a microhertz, so it holds only the DC point.
bvout vout_dc 0 v=2.5+10*(v(vea_slow)-{vea_target})
vtest vout vout_dc dc 0 ac 1
rslow vea vea_slow 1meg
cslow vea_slow 0 1

xerr vout vref vea ib vdd 0 erramp

* Load vea with the pwm comparator gate and wire
cvea vea 0 50f

.control
save vout vea xerr.vfb vref i(vtest)
op
let alpha = v(xerr.vfb) / v(vout)
let rdiv_kohm = -v(vout) / i(vtest) / 1e3
let vout_v = v(vout)
print alpha rdiv_kohm vout_v
ac dec 20 10 100meg
set wr_singlescale
set wr_vecnames
option numdgt=9
let vea_re = real(v(vea))
let vea_im = imag(v(vea))
wrdata erramp_tf.dat vea_re vea_im
.endc

.end
