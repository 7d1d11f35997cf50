ocarectifier balanced level, level search operating point
.include rectifier.inc
.param amp=3.0 iload=40u
.param carrier=13.56meg

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(xdut.vea) v(xdut.vbase)
.control
* Solve on Sparse, as the level search means to, because KLU fails this operating point at -40 C. A reset here
* would bring back the deck's KLU option.
option sparse

* Stop on a failed operating point instead of taking ngspice's transient fallback. The fallback ends after a fixed
* 10 us, and at tt it left one sample 4.4 mV from the level that the direct solution gives.
optran 1 1 1 0 0 0

op
let vout_v = v(vout)
let vea_v = v(xdut.vea)
print vout_v vea_v
.endc
.end
