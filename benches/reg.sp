ocarectifier closed-loop regulation
.include rectifier.inc
.param amp=3.3 iload=10m
.param carrier=13.56meg
.csparam iload_now={iload}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb) v(xdut.ga)
+ v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
.control
.include level.inc

* Take a 40 uA window from the end of the hold-off, so that it holds the burst and the skipped half-cycles after it,
* and a 10 mA window once the first run's correction has settled.
if iload_now < 5m
  tran 1n 0.5u 30n 0.1n
else
  tran 1n 0.55u 0.1u 0.1n
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata reg.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb)
+ v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
rusage totiter traniter trantime
.endc
.end
