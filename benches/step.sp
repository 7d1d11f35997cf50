ocarectifier load step from 40 uA to 10 mA
.include rectifier.inc
.param amp=3.3
.param carrier=13.56meg
.csparam iload_now=40e-6

* Run on past the lowest point. At ss_cold and 3.0 V the shortest gate pulse carries just under 10 mA, so VOUT
* sinks about 0.04 mV/us until the integrator has raised vea out of the shortest pulse, and turns about 9.4 us
* after the step. Elsewhere VOUT turns within 3.2 us at 3.0 V and 1.5 us at 3.4 V. A long record may run longer
* (record).
.param record=0
.csparam step_stop={max(record, amp < 3.2 ? (vdd < 1.14 ? 14.5e-6 : 5.5e-6) : 4.5e-6)}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 pwl(0 40u 0.5u 40u 0.6u 10m)

.save v(vout) i(vload) v(xdut.vea) v(xdut.vbase)
.control
* Start from the fits, as the deck runs at nominal alone
set fitted_start
.include level.inc
tran 1n $&step_stop 0 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat v(vout) i(vload) v(xdut.vea)
rusage totiter traniter trantime
.endc
.end
