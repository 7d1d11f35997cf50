* Bench surroundings of the rectifier: tank, pins, supplies, output and start-up state
.include ../spice/ocarect.spice

* carrier behind 1 ohm in each leg; the source itself is the bench's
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

* output network behind the vout pin ammeter; the load source is the bench's
vpout vout vo 0
cout vo 0 1u
vload vo load 0

* Level search servo. It holds vout where vea rests at 0.2 V for the operating point, and rlevel = 1e12 cuts it off
* before the transient.
.param rlevel=1
blevel level 0 v=2.3 + v(xdut.vea)
rlevelsrc level vout {rlevel}

xdut rfa rfb vout vdd vref rst_n 0 ocarect

* Start at regulation. The slow states are the output, the integrator, the ramp trim and the vmax rail. vout0 comes
* from the level search; vea0 is the expected vea, which is the ramp base at light load.
.param vout0=2.5 vea0=0.13
.ic v(vout)={vout0} v(xdut.vea)={vea0} v(xdut.xea.nint)={vea0}
.ic v(xdut.xsaw.vctl)=0.44 v(xdut.vmax)=2.9
