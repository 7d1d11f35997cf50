ocarectifier load step from 40 uA to 10 mA
.include rectifier.inc
.param amp=3.3
.param carrier=13.56meg

* The 40 uA interval starts 10 mV low, so the loop must deliver packets before the step.
.param vout0=2.49 vea0=0.1

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 pwl(0 40u 1u 40u 1.1u 10m)

.save v(vout) i(vload)
.tran 1n 5.5u 0
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat v(vout) i(vload)
rusage totiter traniter trantime
.endc
.end
