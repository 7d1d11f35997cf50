ocarectifier device stress through a load edge
.include rectifier.inc
.param amp=3.4 iload=10m
.param carrier=13.56meg
.param iload_after={iload < 1e-3 ? 10e-3 : 40e-6}
.csparam iload_now={iload}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 pwl(0 {iload} 0.45u {iload} 0.55u {iload_after})

* Every node is saved from 0.3 us to the end: two carrier periods at the starting load, the 100 ns edge to the
* other load, and two carrier periods after it.
.control
* Start from the fits, as the deck runs at nominal alone
set fitted_start
.include level.inc
tran 1n 0.7u 0.3u 0.1n
listing e
set filetype=ascii
write stress.raw
rusage totiter traniter trantime
.endc
.end
