ocarectifier line regulation, amplitude ramped from 3.0 to 3.4 V at 10 mA
.include ../spice/ocarect.spice
.param iload=10m
.param carrier=13.56meg

* carrier amplitude: held at 3.0 V, ramped to 3.4 V from 7 to 11 us
vamp amp 0 pwl(0 3.0 7u 3.0 11u 3.4)
ramp amp 0 1meg
* carrier behind 1 ohm in each leg, floating
bsrc sa sb v=v(amp)*sin(2*pi*carrier*time)
rsa sa ta 1
rsb sb tb 1
rfloat sb 0 100meg

* receiver tank, lumped outside the pins
ltank ta tl 0.7u
rtank tl tb 1.99
ctank ta tb 197p

* pin ammeters
vpina ta rfa 0
vpinb tb rfb 0

* bench supplies and reset
vdd vddsrc 0 {vdd}
rvdd vddsrc vdd 1
cvdd vdd 0 1n
vref vrefsrc 0 0.8
rref vrefsrc vref 1k
vrst rstsrc 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rstsrc rst_n 1k

* output and load
cout vout 0 1u
vload vout load 0
iload load 0 {iload}

xdut rfa rfb vout vdd vref rst_n 0 ocarect

.ic v(vout)=2.5
.save v(vout) v(amp)
.tran 1n 16u 5.5u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata line.dat v(vout) v(amp)
rusage totiter traniter trantime
.endc
.end
