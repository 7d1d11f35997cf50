ocarectifier line regulation, settled levels at 3.0 and 3.4 V amplitude and 10 mA
.include rectifier.inc
.param amp=3.0 iload=10m
.param carrier=13.56meg
* Expected vea at 10 mA for each amplitude, the fit of reg
.param vea_fit={0.146 + (vdd > 1.2 ? 0.067 : 0.175)*(vdd - 1.2)}
.csparam iload_now={iload}
.csparam vea_low={vea_fit + 0.095*0.3}
.csparam vea_high={vea_fit - 0.095*0.1}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb) v(xdut.ga)
+ v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each amplitude from its own level
let vea_heavy = vea_low
alterparam amp = 3.0
.include level.inc
tran 1n 0.65u 0.2u 0.1n
wrdata line_low.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb)
+ v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase)

let vea_heavy = vea_high
alterparam amp = 3.4
.include level.inc
tran 1n 0.65u 0.2u 0.1n
wrdata line_high.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb)
+ v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase)
rusage totiter traniter trantime
.endc
.end
