* Bench surroundings of the rectifier: tank, pins, supplies and output

* carrier behind 1 ohm in each leg; the source itself is the bench's
rsa sa ta 1
rsb sb tb 1
rfloat sb 0 100meg

* receiver tank, lumped outside the pins
ltank ta tl 0.7u
rtank tl tb 1.99
ctank ta tb 197p

* Preset the inductor to its steady-state current at the carrier's zero crossing, so that the tank starts without a
* DC offset that decays over 200 ns
ipreset ta tl pwl(0 {amp/(6.283185307*carrier*0.7u)} 10p 0)

* pin ammeters
vpina ta rfa 0
vpinb tb rfb 0

* bench supplies and reset
vdd vddsrc 0 {vdd}
rvdd vddsrc vdd 1
cvdd vdd 0 1n
vref vrefsrc 0 0.8
rref vrefsrc vref 1k
vrst rstsrc 0 pwl(0 0 10n 0 10.2n {vdd})
rrst rstsrc rst_n 1k

* output network behind the vout pin ammeter; the load source is the bench's
vpout vout vo 0
cout vo 0 {cout}
vload vo load 0
