ocarectifier closed-loop regulation
.include rectifier.inc
.param amp=3.3 iload=10m
.param carrier=13.56meg

* The loop only adds charge at light load, so that run starts 10 mV below the expected level and must deliver packets.
.param vout0={iload > 1m ? 2.5 : 2.49} vea0={iload > 1m ? 0.13 : 0.1}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) v(xdut.ca) v(xdut.cb) v(xdut.ga) v(xdut.gb)
+ v(xdut.xea.vfb) v(xdut.xea.nint)
.tran 1n 2u 1u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata reg.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) v(xdut.ca) v(xdut.cb) v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint)
rusage totiter traniter trantime
.endc
.end
