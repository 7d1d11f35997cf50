ocarectifier line regulation, amplitude ramped from 3.0 to 3.4 V at 10 mA
.include rectifier.inc
.param amp=3.0 amp_high=3.4 iload=10m
.param carrier=13.56meg
.param ramp_start=0.65u ramp_time=1u
.csparam iload_now={iload}

* Carrier held at amp, ramped to amp_high and held there
venvelope envelope 0 pwl(0 {amp} {ramp_start} {amp} {ramp_start + ramp_time} {amp_high})
bsrc sa sb v=v(envelope)*sin(6.283185307*carrier*time)
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb) v(xdut.ga)
+ v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl) v(envelope)
.control
.include level.inc

* Run to 8.15 us. The error that the ramp leaves decays with the integral zero (about 6 us), and at tt the window
* after the ramp passes the 3 mV settling test only from 7.65 us on.
tran 1n 8.15u 0.2u 0.1n

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata line.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb)
+ v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
+ v(envelope)
rusage totiter traniter trantime
.endc
.end
