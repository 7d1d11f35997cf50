ocarectifier device stress over the last two carrier periods
.include ../spice/ocarect.spice
.param amp=3.4 iload=10m
.param carrier=13.56meg
* carrier behind 1 ohm in each leg, floating
vsrc sa sb sin(0 {amp} {carrier})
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

* every node is saved, from 7.85 us to the end: two carrier periods
.tran 1n 8u 7.85u
.control
run
listing e
set filetype=ascii
write stress.raw
rusage totiter traniter trantime
.endc
.end
