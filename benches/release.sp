ocarectifier load release from 10 mA to 40 uA
.include rectifier.inc
.param amp=3.3
.param carrier=13.56meg
.csparam iload_now=10e-3

* Run 2.4 us, or the length of a long record (record)
.param record=0
.csparam release_stop={record > 0 ? record : 2.4e-6}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 pwl(0 10m 0.4u 10m 0.5u 40u)

.save v(vout) i(vload) v(vdd) v(xdut.ca) v(xdut.cb) v(xdut.ga) v(xdut.gb) v(xdut.vea) v(xdut.vbase)
.control
* Start from the fits, as the deck runs at nominal alone
set fitted_start
.include level.inc
tran 1n $&release_stop 0 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata release.dat v(vout) i(vload) v(vdd) v(xdut.ca) v(xdut.cb) v(xdut.ga) v(xdut.gb) v(xdut.vea)
rusage totiter traniter trantime
.endc
.end
