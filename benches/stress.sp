ocarectifier device stress over the last two carrier periods
.include rectifier.inc
.param amp=3.4 iload=10m
.param carrier=13.56meg
.param vout0={iload > 1m ? 2.5 : 2.49} vea0={iload > 1m ? 0.13 : 0.1}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

* Every node is saved from 1.05 us to the end, two carrier periods.
.tran 1n 1.2u 1.05u
.control
run
listing e
set filetype=ascii
write stress.raw
rusage totiter traniter trantime
.endc
.end
