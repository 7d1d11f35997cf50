ocarectifier device stress over the last two carrier periods
.include rectifier.inc
.param amp=3.4 iload=10m
.param carrier=13.56meg
.csparam iload_now={iload}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

* Every node is saved from 0.3 us to the end, two carrier periods.
.control
.include level.inc
tran 1n 0.45u 0.3u 0.1n
listing e
set filetype=ascii
write stress.raw
rusage totiter traniter trantime
.endc
.end
