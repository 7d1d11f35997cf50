* clkrec_delay: clock recovery delay and input current
.include spice/clkrec.spice
.param amp=3.0

* Supplies, the comparator under test on its own source
vdd vdd 0 {vdd}
vddsine vddsine 0 {vdd}
vddramp vddramp 0 {vdd}
vhalf half 0 {vdd/2}

* Bias currents from the bias block
iibsine vdd ibsine 10u
ribsine vdd ibsine 10Meg
iibramp vdd ibramp 10u
ribramp vdd ibramp 10Meg

* Terminal: sine of amp, clamped at -0.4 V as by the NFET, through 1 ohm
bterm termsrc 0 v = max({amp}*sin(2*pi*13.56e6*time), -0.4)
vsenseinp termsrc termmid 0
rterm termmid inpsine 1

* Output rail: 2.5 V through 1 ohm with 100 nF
voutsine outsrc 0 2.5
vsenseinn outsrc outmid 0
routsine outmid innsine 1
cout innsine 0 100n

* Shallow crossing: 20 mV each side of inn at 0.15 V/ns
vramp rampsrc 0 pwl(0 2.48 20n 2.48 20.267n 2.52 40n 2.52 40.267n 2.48 60n 2.48)
rramp rampsrc inpramp 1
vinnramp innramp 0 2.5

xsine inpsine innsine ca ibsine vddsine 0 clkrec
xramp inpramp innramp caramp ibramp vddramp 0 clkrec

* Next stage: one NOR input each
xloadsine nsine ca 0 vdd 0 sg13g2_nor2_1
xloadramp nramp caramp 0 vdd 0 sg13g2_nor2_1

.control
save v(half) v(inpsine) v(innsine) v(ca) v(inpramp) v(caramp) i(vddsine) i(vsenseinp) i(vsenseinn)
tran 10p 160n

* Measure the sine in its second period
meas tran tcrossrise when v(inpsine)=v(innsine) rise=2
meas tran tcrossfall when v(inpsine)=v(innsine) fall=2
meas tran tcarise when v(ca)=v(half) rise=2
meas tran tcafall when v(ca)=v(half) fall=2
let period = 1/13.56e6
let tstart = tcrossrise - 5n
let tstop = tstart + period
meas tran iddavg avg i(vddsine) from=$&tstart to=$&tstop
meas tran iinpavg avg i(vsenseinp) from=$&tstart to=$&tstop
meas tran iinnavg avg i(vsenseinn) from=$&tstart to=$&tstop
let pinp = v(inpsine)*i(vsenseinp)
let pinn = v(innsine)*i(vsenseinn)
meas tran pinpavg avg pinp from=$&tstart to=$&tstop
meas tran pinnavg avg pinn from=$&tstart to=$&tstop

* Measure the shallow crossing
meas tran trampca when v(caramp)=v(half) rise=1
meas tran trampcafall when v(caramp)=v(half) fall=1

* Report
let clkrec_rise_ns = (trampca - 20.133n)*1e9
let clkrec_fall_ns = (trampcafall - 40.133n)*1e9
let clkrec_sine_rise_ns = (tcarise - tcrossrise)*1e9
let clkrec_sine_fall_ns = (tcafall - tcrossfall)*1e9
let idd_ua = -iddavg*1e6
let iin_ua = (iinpavg + iinnavg)*1e6
let pin_uw = (pinpavg + pinnavg)*1e6
print clkrec_rise_ns clkrec_fall_ns clkrec_sine_rise_ns clkrec_sine_fall_ns idd_ua iin_ua pin_uw
.endc

.end
