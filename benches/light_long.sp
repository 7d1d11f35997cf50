ocarectifier at 40 uA over a long record, from a burst
.include rectifier.inc
.param amp=3.0 iload=40u record=40u
.param carrier=13.56meg
.csparam iload_now={iload}
.csparam record={record}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb) v(xdut.ga)
+ v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
.control
.include level.inc

* Run from the start as reg does at 40 uA, on to the end of the record
set record_end = $&record
tran 1n $record_end 0 0.1n
set filetype=binary
write light_long.raw
rusage totiter traniter trantime
.endc
.end
