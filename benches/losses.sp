ocarectifier loss split, every terminal of the power stage and the blocks behind an ammeter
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
tran 1n 0.55u 0.1u 0.1n
set filetype=binary
write losses.raw
rusage totiter traniter trantime
.endc
.end
