Bias generator start-up from a supply ramp

.include spice/bias.spice

* Ramp the supply in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 0.8
rref vref_src vref 1k

xbias vref ib0 ib1 ib2 ib3 ib4 vbase vtop vdd 0 bias

* Load each output with a consumer diode, ib0 through a probe
vprobe ib0 ib0_load 0
xload0 ib0_load ib0_load 0 0 sg13_lv_nmos w=2u l=1u
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u

.control
save i(vprobe) vbase vtop i(vdd)
tran 5n 20u uic

* Time the last crossing of 95 percent of the final ib0
meas tran ib_final avg i(vprobe) from=18u to=20u
let ib_settle = 0.95 * ib_final
meas tran t_settle when i(vprobe)=$&ib_settle cross=last
meas tran vbase_final avg v(vbase) from=18u to=20u
meas tran vtop_final avg v(vtop) from=18u to=20u
meas tran idd_final avg i(vdd) from=18u to=20u

let startup_us = t_settle / 1e-6
let ib0_ua = ib_final / 1e-6
let ibias_ua = -idd_final / 1e-6 - 5 * ib0_ua
let vbase_v = vbase_final
let vtop_v = vtop_final
print startup_us ib0_ua ibias_ua vbase_v vtop_v
rusage time
.endc

.end
