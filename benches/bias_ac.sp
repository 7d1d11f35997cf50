Bias generator loop gain

.include spice/bias.spice

* Feed the supply and the reference
vdd vdd 0 {vdd}
vref vref_src 0 dc 0.8 ac 1
rref vref_src vref 1k

xbias vref ib0 ib1 ib2 ib3 ib4 vbase vtop vdd 0 bias

* Load each output with a consumer diode
xload0 ib0 ib0 0 0 sg13_lv_nmos w=2u l=1u
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u

.control
save vref xbias.vstr
ac dec 40 10 1g

* Take the return ratio from the closed loop
* The amplifier senses only vstr - vref, so vstr / (vref - vstr) is its loop gain and no node has to be broken.
let loop = v(xbias.vstr) / (v(vref) - v(xbias.vstr))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac gain_low find loop_db at=100

* Wrap the margin into +/- 180 deg, since cph may start a turn away
let pm_deg = 180 + phase_ugf
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
let ugf_mhz = ugf / 1e6
let loop_gain_db = gain_low
print pm_deg ugf_mhz loop_gain_db
rusage time
.endc

.end
