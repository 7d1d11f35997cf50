ocarectifier line regulation, amplitude ramped from 3.0 to 3.4 V at 10 mA
.include rectifier.inc
.param iload=10m
.param carrier=13.56meg
* Expected vea at 10 mA, fitted to the first runs at each corner, with vdd standing for the corner
.param vea_heavy={0.175 + (vdd > 1.2 ? 0.067 : 0.175)*(vdd - 1.2)}
.csparam iload_now={iload}
.csparam vea_heavy={vea_heavy}

* amplitude held at 3.0 V, then ramped to 3.4 V from 1.2 to 2.0 us
vamp amp 0 pwl(0 3.0 1.2u 3.0 2.0u 3.4)
ramp amp 0 1meg
bsrc sa sb v=v(amp)*sin(2*pi*carrier*time)
iload load 0 {iload}

.save v(vout) v(amp) v(xdut.vea) v(xdut.vbase)
.control
.include level.inc
tran 1n 3.2u 0.1u 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata line.dat v(vout) v(amp)
rusage totiter traniter trantime
.endc
.end
